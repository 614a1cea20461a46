Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Gain-control mirrors read 60% high
----------------------------------
The first gain_ctrl drew its steering and floor mirrors at L = 0.5 um. A probe mirror at
Vds = 1.8 V read ia and ib about 1.6 times the diode's current, and the floors came out at
13 uA instead of 8.75 uA, so the current ratio spanned only 3.7 instead of 4.71.
Cause: channel-length modulation of nfet_01v8_lvt and pfet_01v8_lvt at 0.5 um, with the diodes
near 0.55 V and the copies anywhere from 0.2 V to 1.2 V.
Fix: every mirror of the ig, ia and ib family is drawn at L = 1 um, and the cell's tail and sinks
use the same unit, so the span came back to 4.2.

Common-mode loop at 26 degrees at ss_cold
-----------------------------------------
The cmfb bench gave 60 degrees at tt but 26 degrees at ss_cold with the first sense divider
(0.42/5 um triode pfet_01v8_lvt, about 450 kOhm each) and no compensation.
Cause: the sense node's pole, from the divider's resistance and the error amplifier's gate, fell
near 30 MHz and close to the loop's crossing. At -40 C and 1.62 V the triode devices have the least
overdrive, so the pole is lowest there.
Fix: the sense devices were shortened to L = 2 um, which raises that pole about 2.5 times, and a
1 pF MIM capacitor from the error amplifier's output to vdd sets the dominant pole. The cmfb bench
then gave at least 53 degrees at every corner.
