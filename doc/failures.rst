Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. The circuit
figures come from `signoff sim signoff/agc.toml BENCH` (or a scratch copy of that bench) on the
schematics, at the corner that the entry names. The layout entries at the end come from
`signoff run signoff/vga_core.toml --only drc,lvs` or `signoff extract`, and those under Loop
dynamics name the model or transistor bench that gave them.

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
Fix: the sense devices were shortened to 0.42/2 um, which raised that pole about 2.5 times, and a
1 pF MIM capacitor from the error amplifier's output to vdd set the dominant pole. The cmfb bench
then gave at least 53 degrees at every corner. The sense devices are now drawn 1/4 um (about
150 kOhm each), after the sense-overdrive failure below, and that width and length are in the
netlist.

vcref moved 140 mV at ss_cold
-----------------------------
vcref was first made by 12.5 uA into two stacked nfet_01v8_lvt diodes. It read 1.049 V at tt but
1.189 V at ss_cold, so the control pair was still 10 % short of fully steered at vctl 1.3 V
(gc_range residue_high 0.10 against 0.02).
Cause: both diodes carry the threshold's process and temperature shift, and nothing cancels it.
Fix: vcref is now a Vgs multiplier (M14 with R2 and R3) whose device runs at the overdrive where
the threshold drift and the overdrive drift of the constant-gm current cancel. vcref then stays
within 1.024 V to 1.058 V over the four corners, and s is within 0.013 of its ends everywhere.

Triode sense devices at 47 mV overdrive at ss_cold
--------------------------------------------------
The headroom bench gave 47 mV of overdrive on the sense pfet_01v8_lvt devices at least gain and
ss_cold, against the 150 mV that keeps them resistive.
Cause: the cell output sits near 0.89 V there, and the 0.42 um wide devices with their bodies at
vdd had a threshold near 0.8 V from the narrow-width effect and the body effect.
Fix: the sense devices are 1 um wide and sit in their own wells tied to their sources (the cell
outputs). The overdrive became 205 mV at ss_cold.

Bleed sources at 49 mV past Vdsat at ss_hot
-------------------------------------------
The bleed PMOS of 50/1 um needed about 0.4 V of overdrive for 260 uA at most gain, while its
source-drain voltage is only the load's Vsg (near 0.5 V).
Fix: the bleeds were widened to 100/1 um. The margin became at least 150 mV at every corner.
The noise rose from 7.3 to 8.8 nV/rtHz at tt, well inside the 15 nV/rtHz limit.

Integrator output cascode in triode at ss_hot
---------------------------------------------
int_headroom gave -20 mV on the output cascode M15 with vctl held at 1.3 V at ss_hot and 1.62 V.
Cause: the self-bias resistor R2 put 0.235 V between the mirror and cascode gates, so the mirror
M14 took 0.27 V and left the cascode 47 mV.
Fix: R2 halved to 240 um. Both devices now keep at least 60 mV past Vdsat at every corner, and
the offset stays at 13.8 mV at three sigma.

Output-stage offset near 51 mV at three sigma
---------------------------------------------
With the planned 10 um2 input pair, 30 mismatch samples of out_stage at tt gave 17 to 18 mV sigma
of output offset, so three sigma reached about 51 mV against 50 mV.
Cause: the kit's mismatch for nfet_01v8_lvt at that area is larger than the planning figure.
Fix: the pair was doubled to 21 um2 of gate each. The offset bench now gives 12.2 mV sigma and
-39.7 mV at three sigma, at the cost of about 0.1 pF more input load on the coupling network.

Output-stage tail lost 20 % at ss_cold
--------------------------------------
The out_stage tail mirror sat with its drain near 0.09 V at ss_cold, where the input common mode
is about 0.81 V, and lost about 20 % of its current, so the gain fell to 14.9 dB there.
Fix: two small devices (MRP and MRN, gates on the inputs) hold the mirror diode's drain at the
tail voltage, so the copy sees the same drain voltage as its reference. The 0.81 V input common mode
came from the last cell's replica; the stage now biases its own inputs (see "Output-stage tail short
of Vdsat at ss, -40 C with low passives").

Integrator offset from drain-voltage mismatch at ss_cold
--------------------------------------------------------
Without cascodes on the NMOS mirror copies, the integrator's nominal input offset was -16 mV at
ss_cold, beyond the 14 mV budget before any mismatch, and 30 mismatch samples at tt with the
planned 100 um2 devices gave 11.2 mV sigma.
Cause: the mirror copies and their diodes ran at different drain voltages, and the planned device
area left too much threshold mismatch for a 0.4 V Ib / Gm.
Fix: NMOS cascodes M16 and M17 hold the copies at the diodes' drain voltage (nominal offset under
0.4 mV at every corner), the branch current went to 0.25 uA, and the mirrors and tails were
enlarged to about 1120 um2. int_offset gives 4.5 mV sigma and 13.8 mV at three sigma.

Input compression at ss_cold (three resizings)
----------------------------------------------
fwd_p1db, which steps the input amplitude at least gain, first gave 68.5 mV at tt against the
70 mV limit. At least gain the four cells attenuate, so cell 1 sees the largest signal and its
input pair runs at its smallest overdrive. The constant-gm bias lowers that overdrive further at
-40 C, so ss_cold is the worst corner. Cell 1's tail headroom at most gain and 85 C bounds how far
its overdrive can rise, because its input common mode is fixed at 0.9 V.

1. Input pair narrowed from 26 to 20 um with the load scaled to keep the gain ratio, and the tail
   unit widened: 73.7 mV at tt, 59.7 mV at ss_cold. With ig later set by the resistor-referred
   current (the DR3 fix) this became 75.4 mV at tt and 62.5 mV at ss_cold.
2. The ia floor raised from 0.35 ig to 0.42 ig and ig raised by 20 %: 74.7 mV at tt and 61.8 mV at
   ss_cold. The extra least-gain gain moved the compression into cell 2, so nothing was won.
3. Input pairs in deep n-well with their bodies on the tail, pair narrowed to 17 um, tail drawn at
   W/L 800 and the output stage taken from 16 dB to 15 dB: 80.2 mV at tt, 83.3 mV at ss_hot,
   75.0 mV at ff_cold and 65.5 mV at ss_cold.

ss_cold stayed 4.5 mV short after these three resizings. The row was closed by a change of the
design, the degenerated input cell described in "Compression at least gain, the input cell" below.

Detector gain followed kT/q
---------------------------
The first peak_det rectified with a source-coupled pair near weak inversion. det_transfer gave
k_det 1.985 at tt but 1.695 at ss_hot and 2.261 at ff_cold, against 0.5 dB around 2, and over 30
mismatch samples at tt k_det spread from 1.56 to 3.08 with the no-signal output reaching 197 mV.
Cause: a weak-inversion pair's response scales with 1/(kT/q), and the signal current was only about
5 % of the pair's standing current, so a 2.7 mV threshold mismatch against the replica appeared
almost whole at vdet.
Fix: each input now drives a flipped voltage follower, and a res_high_po resistor between the two
followers carries a current proportional to the input. That current is rectified against a matched
no-signal replica and mirrored 1:3 into the hold resistor, so k_det is a ratio of like resistors.
det_transfer gives 1.927 to 2.073 over the corners, and the mismatch sigma of k_det fell to 3.1 %.

Gain span lost with fast PMOS and heat
--------------------------------------
At the crossings of the specification's ranges fwd_ac gave 34.2 dB at most gain and 11.2 dB at least
gain at fs, 85 C, 1.62 V with low passives, and 52.3 dB with 9.4 dB at tt, 85 C. In this kit's fs
corner the NMOS is slow and the PMOS fast, with pfet_01v8_lvt vth0 moved 0.155 V towards zero, so the
load Vsg at most gain fell to about 0.30 V while the bleeds carried about 340 uA.
Cause: the bleed's source-drain voltage is the load's Vsg at its least current. The bleeds sat 86 mV
inside triode, their output conductance near the saturation edge was up to half of gm3, and the
steering pair was 13 % short of full steering (see the next entry).
Attempts, each from fwd_ac and headroom at the lock's corners and the crossings:

1. Load-side sinks taken from the ib family (2.2 ib, so they shrink at most gain) and bleeds widened
   to 300/1 um: the bleeds came out of triode (92 mV past Vdsat at fs_hot), but gain_max was still
   55.4 dB at ff, 85 C, 1.62 V, because the bleed's gds at 110 mV past Vdsat was 119 uS against a
   gm3 of 368 uS.
2. Tail at 7 ia units (r = 1.4) and an ib floor of 0.2: more span and less bleed current, but the
   30-sample offset run at tt gave a least load current of 4.9 uA against the 5 uA row (mismatch_load),
   because the bleed mismatch falls on a load carrying a tenth of its current. The ib floor went
   back up.
3. ia spanning 0.25 to 1.75 and ib 0.55 to 1.45 (the span now comes mostly from the pairs, so the
   load Vsg moves little between the gain ends), bleeds at 600/2 um for a low gds, and the pairs of
   cells 2 to 4 widened to 40 um to bring the gain back up. gain_max and gain_min are then met with
   margin at every corner and crossing; the figures are in the README.

Steering pair short of full steering
------------------------------------
gc_range gave residue_high 0.128 at fs_hot, 0.244 at fs, 85 C, 1.98 V and residue_low 0.085 at sf,
85 C, 1.62 V with high passives, where vcref read 1.167 V, 1.214 V and 0.946 V against 1.052 V at tt.
Cause: M14's overdrive followed the constant-gm current (1/(mu R^2)) and the NMOS threshold's corner
was multiplied by 1 + R2/R3. Also, a probe of the pair showed that even with a perfect vcref the 1 %
half-window was 0.26 to 0.27 V at 85 C against the 0.25 V half-range, because the losing side of a
pair near moderate inversion falls off only as exp(-dV/nVt).
Fix: the multiplier is fed mostly from ig (0.375 ig by M21), so its overdrive follows 1/R, with about
3 uA from bias_cgm left so that it cannot rest at zero current (a first cut without it settled at
vcref 0.31 V with ig = 0 at ss_cold). M22 and M23 inject ig/4 into each steering diode, so a side
turns off once the pair leaves less than ig/4 there, and the pair is three times wider. R1 is the
widest (1.78 kOhm) that still leaves margin at fs, 85 C, 1.98 V. gc_range then gives at most 0.0057
at every corner and crossing. vcref still spans 0.924 to 1.158 V and the law is steeper in the
middle (fwd_law fit error 13 to 18 dB, a stretch row); a reference whose temperature term does not
come from R (a PNP delta-Vbe term) would let the window widen again.

Common-mode loop at 42 degrees with the larger bleeds
-----------------------------------------------------
With 300/1 um bleeds and the ib floor at 0.2, cmfb gave 42.5 degrees at ss_cold and 40.2 at sf,
-40 C, 1.62 V with high passives, worst at most gain.
Cause: the loop's gain at most gain rose with gm_bleed over gm3, and the 1 pF capacitor no longer set
a low enough dominant pole.
Fix: first a second 1.8 pF capacitor. When the bleeds went to 600/2 um their gate capacitance (about
10 pF a side) alone set the dominant pole at cmo: with the capacitors drawn 2 um square, cmfb gave at
least 70 degrees at eight corners and crossings, so both capacitors were removed.

Compression at least gain, the input cell
-----------------------------------------
The three resizings above left fwd_p1db at 65.5 mV at ss_cold, and the crossings gave 57.7 mV at sf,
-40 C, 1.62 V with high passives. Stage-by-stage transients at 70 mV showed cell 1 losing 0.58 dB and
cell 2 0.30 dB at ss_cold, in line with a square-law pair at 93 mV of overdrive.
Attempts (fwd_p1db, fwd_noise and headroom at the lock's corners and the crossings):

1. Load current cut to 1.5 ib with the load width kept, so that I1 / I3 at least gain nears the 0.7
   where the load's expansion cancels the pair's compression: 70.9 mV at ss_cold, but the span fell to
   49 dB and cell 1's tail kept only 22 mV past Vdsat at tt.
2. A first cell of its own, vga_input, with split tails and a res_high_po RS between the sources:
   86.4 mV at ss_cold, but fwd_noise gave 15.3 nV/rtHz at tt, 85 C, against 15. A shorter RS gave
   79.6 mV and 13.5 nV/rtHz; with the split tails the tail devices' noise is differential.
3. RS in two halves to a shared tail, so the tail noise is common mode: 14.3 nV/rtHz and 72 mV, but
   the drop in the halves left the input cell's tail 7.8 mV past Vdsat at fs_hot.
4. Split tails again, with an nfet_01v8_lvt MSH across RS gated by vctl: it is off at 0.8 V, so RS
   degenerates the pair at least gain, and about 0.2 kOhm at 1.3 V, so at most gain the pair is
   undegenerated and the tails' noise is common mode. With RS at 1.41 x 2.8 um (about 0.9 kOhm),
   fwd_p1db gives at least 76 mV and fwd_noise at most 12 nV/rtHz at every corner and crossing.

Output-stage tail short of Vdsat at ss, -40 C with low passives
---------------------------------------------------------------
headroom at that crossing gave -11 mV on the output stage's tail at least gain.
Cause: the second coupling network biased the output stage from rep4, which reads 0.805 V there.
Fix: out_stage makes its own input bias vcm from a pair replica MD on a res_high_po RB fed 25 uA, so
the tail sits at about I RB, which follows MT's Vdsat. The first cut's 8/1 um PMOS feed was only
16 mV past Vdsat at fs_hot (now 32/1 um), and RB at about 10 kOhm pushed the replica followers MRP
and MRN to the edge of saturation when hot (now about 9 kOhm). The tail now keeps at least 110 mV at
every corner and crossing. The old out_stage_ac bench, with an ideal vdd/2 input, had MT in deep
triode at fs_hot and read 15.6 dB; it now biases from vcm and reads 14.9 dB.

Sense devices short of overdrive with slow PMOS cold (open)
-----------------------------------------------------------
headroom gives 94 mV of overdrive on the triode sense devices at sf, -40 C, 1.62 V with high
passives, against 150 mV, at least gain.
Cause: two pfet_01v8_lvt thresholds stack from the supply. In this kit's sf corner the PMOS is slow,
with vth0 moved 0.149 V away from zero, so at -40 C the load's Vsg at its largest current and the
sense device's threshold are each near 0.7 V of 1.62 V.
Attempts (headroom at that crossing, sense devices W/L in um): 2/8 gave 60 mV, 2/4 80 mV, 1/2 83 mV,
0.7/2 87 mV and 1/1 101 mV, against 89 to 94 mV with the 1/4 um drawn, so the threshold moves little
with the geometry; a lower output common mode at least gain (a narrower load) made it worse. The row
stays pending at that crossing with its best figure.

Detector gain fell when hot
---------------------------
det_transfer gave k_det 1.499 at ff, 85 C, 1.98 V with low passives and 1.538 at sf there, against
1.888 to 2.119, and k_det at 400 mV fell to 1.33.
Cause: the follower device M1 left saturation. Its Vds is Vgs(M2) less the node xp, and xp was set by
a replica current through RX, so it rose with heat and low resistors while Vgs(M2) fell with heat.
At that crossing M1 sat 13 mV short of Vdsat at rest and 100 mV inside triode at the peak of a
200 mV swing, so the follower passed 0.62 of its gate signal against 0.84 at tt.
Attempts (det_transfer at the lock's corners and the crossings):

1. xp biased from a diode MA of M2's type and density through RXA and RX, so xp follows Vgs(M2)
   down when hot: M1 kept at least 44 mV, but k_det spanned 1.904 to 2.117, too near both limits.
2. RDEG and ROUT drawn as 1.41 x 30.3 um units (each kit instance carries its own head resistance,
   so the ratio is a count of like units) and the output mirror at L = 8 um, which halves its
   supply dependence: 1.913 to 2.094.
3. RDEG three units and ROUT 40, to shrink the follower's loss: the loss stayed at 0.84 and sf, -40 C
   fell to 1.892, which showed that the loss is body effect (gm / (gm + gmb)).
4. Follower bodies on their sources (M1p, M1n, MR, MKp, MKn), RDEG four units and ROUT 45, and C1 at
   3.9 um to centre k_det: 1.907 to 2.107 over every corner and crossing, det_zero at most 10.4 mV.
   The hold time constant moved from about 1.92 us to 2.05 us, and the detector draws about 10 uA
   more. The margin to the row is about 1 %, and k_det at 400 mV now rises to 2.38 when hot.

Integrator headroom with fast PMOS hot
--------------------------------------
int_headroom gave -46.8 mV on the input device M6 (vdet at 0.04 V) and 15.0 mV on the output
cascode at fs_hot, and -37.1 mV and 17.7 mV at crossings with fast PMOS hot.
Cause: with vdet at 0.04 V, M6's room is about vdet + |Vtp| - Vgs(M8), and at fs, 85 C |Vtp| of M6 is
0.45 V against 0.71 V at tt while the NMOS diode keeps da near 0.47 V. At the output, R2's drop
grows with the branch current, which is largest hot and fast (0.65 uA at fs_hot against 0.29 uA at
ss_cold), so it starved the cascode M15 when hot.
Attempts (int_headroom and int_offset, scratch operating-point benches):

1. Pair narrowed and lengthened to 10/20 um: -2.1 mV at fs_hot, because in strong inversion M6's
   Vdsat rises with its Vsg.
2. Standard-Vt pair: 665 mV at tt, but the tail kept only 53 mV at ss_cold (-37 mV with vdet at
   0.8 V), since that threshold is about 0.47 V higher.
3. NMOS mirrors widened to 160/8 um (W/L 20, 1280 um2), which lowers da and db by about 0.14 V, and
   the tails in pfet_01v8 for about half the threshold mismatch: the pair keeps at least 97 mV at
   every corner and crossing.
4. R2 shortened to 160 um: 48 mV on M15 at fs_hot but 63 mV on M14 at ss, -40 C with low passives; no
   fixed resistor fits both ends.
5. R2 replaced by a pfet_01v8_lvt diode MB fed 1 uA by MS, so the cascode gate sits one Vsg below vdd
   and follows the PMOS threshold, with M12 and M14 widened to 112/20 um for slack when hot: the
   output devices keep at least 59 mV everywhere, Gm at tt is 1.036 uS (1.025 before), and int_offset
   gives 3.2 mV sigma (4.5 mV before). The diode-side cascode M13, which no bench judges, sits 28 mV
   inside triode with the pair balanced at fs_hot, which moves the nominal offset there to 2.0 mV.

Layout
------

Diffusions of neighbouring devices shorted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Two generator MOS placed bounding box to bounding box shared their outer diffusion, and a 0.3 um gap
still broke the contact, local-interconnect and metal-1 spacing rules (Magic's DRC on a trial pair).
Cause: the generator's outer strip sits at its bounding box, with its contact 0.145 um inside.
Fix: devices in a row keep at least 0.6 um between bounding boxes.

Layout script added to cells of the last run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A second run of the trial script drew every via twice, once at a device's old place, and DRC
reported via spacing.
Cause: Magic's ``load`` reads a cell left on disk and draws into it.
Fix: ``make layout`` empties build/layout before Magic starts.

Cells named by their full path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``signoff extract`` found no cell ac_couple in its GDS.
Cause: ``save`` with a path names the cell by that path.
Fix: the script changes to the output folder and saves by the cell's name.

Metal minimum area at lone via stacks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A vss tap stacked to metal 1 (trial pair), the vb stack of ac_couple through metal 3 and the vrep
drop of vga_input left metal 1 or metal 3 under its minimum area (m1.6, m3.6).
Cause: the kit's via procedures draw only the via's own enclosure.
Fix: ``stack`` pads metal 1, 3 and 4 to a 0.3 or 0.5 um square where it passes or ends.

Taps too far from devices
~~~~~~~~~~~~~~~~~~~~~~~~~
vga_input and vga_cell gave LU.2 and LU.3 (up to 68 and 48 markers): devices in the sink and error
amplifier rows and in the middle of the 20 um bleed rows were more than 15 um from a tap.
Cause: taps were drawn only on the guard rings around each cell.
Fix: p-tap strips below and above the sink rows and under the error amplifier, n-tap strips below and
between the bleed rows, joined to the rings. Pulling the n-tap strips 0.1 um in from the n-well
edge then cleared diff/tap.10 in vga_cell.

Metal slivers in gain_ctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~
The first gain_ctrl had four metal-3 notches at the vdd rail, four metal-1 slivers at dummies and a
0.07 um metal-1 gap at the join of R2 and R3 (m3.2, m1.2).
Cause: 0.3 um lines on 0.38 um via2 pads, dummy gate bars narrower than their via1 pads, and a via
pad beside the resistor join bar.
Fix: lines as wide as their pads, dummy bars 0.26 um, and the via on the join bar.

Resistor markers missing from the core's GDS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
KLayout's DRC of the first core GDS gave rpm.1a slivers in gain_ctrl, and the GDS held no rpm
layer for ac_couple or vga_input, whose own GDS files had it.
Cause: the script wrote each leaf cell's GDS and then the core's in one Magic session, and the later
``gds write`` left the resistors' rpm marker out.
Fix: leaf cells are saved as .mag (signoff/vga_core.toml reads them with ``mag_path``), and the
core's GDS is the one GDS written in a session.

Output hops too close at the input cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The core's first hops from vga_input to the next cell broke metal-3 spacing (m3.2), since the
cell's outp and outn pins are 0.8 um apart and the hops were 0.6 um wide.
Fix: hops are 0.3 um wide on metal 3, with their jogs on metal 4.

Closed loop lost on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first whole run with the drawn core gave the loop at tt 0.3 mV, 2.6 mV and 25 mV at its three
inputs, with vctl at 0.05 V after 30 us, and ngspice reported a singular matrix at a node inside the
core before its operating point failed.
Cause: the end dummies of ac_couple's resistor array were shorted end to end but tied to nothing, so
the extraction held four nodes with no DC path. The AC benches still solved through gmin.
Fix: the dummies are tied to the cell's guard ring (vss).

Planted resistor fault no longer caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``signoff run signoff/agc.toml --only faults`` with the drawn core listed ran p1db on the patched copy
and the row passed, so the planted fault (RS drawn 0.28 um in vga_input's schematic) was not caught.
Cause: fwd_p1db now simulates the extracted core, which the patched schematic does not reach. Drawing
the same slip in the layout script as well left RS's ends unconnected, and the 5.73 um generator
shorted vctl to the substrate, so neither makes a fault that extracts.
Fix: the circuit fault moved to the detector, simulated from its schematic:
tests/faults/detector_degeneration_typo.patch draws RDEG4 3.03 um long, and det_gain reads 2.549 at tt
against at most 2.119.

Common-mode step rows not judged on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The whole run of signoff/vga_core.toml in ``.ci/run`` at e034fe9 failed cm_overshoot and cm_settle
with "bias_cgm, out_stage has no layout yet", although ``signoff sim`` on the extraction gave 0.002 %
and 807 ns at tt.
Cause: benches/cm_step.sp took its bias from bias_cgm and its load from out_stage, and a row of a
drawn configuration needs every cell of its bench drawn.
Fix: the bench instantiates the drawn core alone and takes from its own side what the two cells gave:
25 uA into gain_ctrl's bias input, vcm at 0.99 V behind 10 kOhm, and 110 fF a side for out_stage's
input pair (all three from ``signoff sim`` of out_stage alone at the lock's corners). ``signoff sim``
on the extraction at tt then gave 0.001 % and 808.5 ns.

Loop dynamics
-------------
The figures here come from ``signoff sim signoff/agc.toml model`` and ``signoff sim signoff/agc.toml
steps`` on the schematics, the first from the model and the second from the transistor loop.

Loop rang after 20 dB steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~
The steps bench at tt, on the integrator of 36 MIM units (65.8 pF) with 1.35 MOhm between its sources,
gave 37.4, 50.0, 18.7 and 23.2 us for the steps 0.5 to 5, 5 to 50, 5 to 0.5 and 50 to 5 mV. After
0.5 to 5 mV the output fell to 63 mV and rose to 245 mV before it settled, and 5 to 0.5 mV was under
the 20 us floor.
Cause: at 5 mV the law's slope is about 340 dB/V, so Gm/C put the loop's crossover near 46 kHz. The
integrator's mirrors run at 0.25 uA with gate areas of 1280 to 2240 um2 for offset, and their poles
sit near 130 kHz, the detector's near 80 kHz; past full switching one mirror starves and the current
takes about 6 us to fall back.
Fix: 72 MIM units with 72 stacked over them (262 pF at tt) and 675 kOhm between the sources. The same
bench then gave 54.6, 42.4, 49.6 and 32.0 us with at most 1.5 dB of undershoot; the model bench gave
22.7 to 79.0 us over the lock's corners and 27.7 to 78.2 us over the crossings.

Model's steps up faster than the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the integrator's lag fitted to its small-signal transconductance (two poles, 1.2 and 0.23 us),
the model at tt gave 36.2 and 24.2 us for the steps up where the transistors took 54.6 and 42.4 us;
the steps down agreed within 4 %.
Cause: on a step up the detector saturates near 1.7 V, the integrator's input pair switches fully
and the vdet side's mirror gate collapses. Its current then rises in about 2 us and falls in about
6 us, far slower than the small-signal poles; the transistor loop overshoots by that delay.
Fix: the integrator's bench steps vdet from vref to 1.4 V and to 0.04 V and back, and the model
takes the rise and fall times (to 63 %) of each side. The model then gave 54.7, 43.3, 49.9 and
32.5 us at tt, and the steps bench puts transistors over model at 0.91 to 1.10 at every lock corner.

Integrator current table cut at 0.4 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first model bench swept vdet from 0 to 0.8 V, so the current table ended at vdet - vref = 0.4 V,
and the model held that end value for the steps up, where vdet goes to 1.5 to 1.9 V. The control
limits, found where the output current crosses zero with vctl swept from 0.2 to 1.8 V, were not
found at ff_cold ("output current never reaches zero").
Cause: both sweeps were sized for tt at 1.8 V; at 1.98 V the integrator's output reaches 1.96 V.
Fix: vdet is swept from 0 to 2.0 V and vctl from 0 to 2.0 V.

Stacked integrating capacitor could not be drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first 262 pF integrator netlisted ``XC1 vctl vss cap_mim_m3_1`` and ``XC2 vctl vss cap_mim_m3_2``.
Stacked, metal 4 is both the top-plate contact of C1 and the bottom plate of C2, so it would have been
vctl for one and vss for the other (design review, N2).
Cause: both units were placed with c0 on vctl, as a single MIM layer would be.
Fix: C2 is turned over (``XC2 vss vctl``), so metal 4 is vctl for both. The kit's model of either
capacitor is symmetric, so no figure moved; LVS will show it once the integrator is drawn.

Verification time
-----------------

Sign-off past CI's limit on the per-finger extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The clean-clone ``.ci/run`` of 23abb74 ran for more than 100 minutes on eight cores, and
``signoff run signoff/agc.toml`` alone took 5527 s for its rows and 631 s for its faults. Most of it
was transients and gain laws on the extracted core: 29 law points take 24 s on the schematic core
and 290 s on the extraction at ff_cold, and each of the 30 mismatch samples of loop_mid simulated
the whole law only to choose its start.
Cause: Magic writes every finger as a device of its own, 1023 MOS devices where the schematic has
about 120 multi-finger instances, and every bench that instantiates the core simulated that netlist.
Fix: ``make layout`` extracts the core itself (``layout/extract.tcl``, the same capacitance-only flat
extraction) and ``layout/merge_fingers.py`` merges each group of parallel fingers into one device
with the widths, junction areas and perimeters summed and nf set to the count, 109 devices in all.
The kit scales mismatch with the whole width, so a merged device draws the schematic's sigma.
Both configurations name it as the core's ``extracted`` netlist, and sign-off checks it against the
schematic and against Magic's own capacitance. At tt the loop bench gave 197.82, 197.39 and 196.73 mV
and agree_db 0.062 on the merged netlist, the figures of the per-finger run at 9082372 to the
hundredth of a millivolt, and fwd_ac's bandwidth moved from 42.98 to 42.87 MHz. The steps bench
now runs on this extraction rather than on the schematic core. loop_mid starts from an eight-point
coarse law, the detector at five levels about 200 mV and the law again at 25 mV steps between the
two coarse points that hold the operating point. int_dc and int_offset sweep vdet at 2 mV steps and
then at their old step only about the balance (int_offset gave the same 30 samples to 0.01 mV, and
int_dc's Gm Rout moved from 1195.9 to 1198.1 at tt). ``signoff run signoff/agc.toml`` at 25ebe24
then took 16 min 15 s on eight cores with other simulations sharing them, and the clean-clone
``.ci/run`` of 11a37e0 took 25 min 41 s with 120 CPU-minutes, also on a shared machine. Against the
per-finger run at 9082372 the worst bandwidth (ss_hot) moved from 33.9 to 33.66 MHz and compression
at ss_cold from 77.57 to 77.4 mV, and no row changed its verdict.

Straight gain law
-----------------

First study of a law over vcref +- W (not built)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A study on the schematic core with its wire loads, in scratch copies of both configurations outside
this repository, tried the second revision's law with W = 0.25 V at the five lock corners and the
twelve crossings. None of it is in the design yet.
- Staggered steering with four weak-inversion pairs whose references are tapped on the vcref string,
  the input cell second from the bottom: fit error 1.19 to 4.20 dB (against the 1.0 dB aimed at on the
  schematic), worst at sf, -40 C, 1.62 V with high passives; ends -15.3 to 7.10 dB and 57.2 to 63.2 dB;
  slope 106 to 157 dB/V, a spread of 1.47. MSH driven from the input cell's and cell 2's steering held
  at least 20 RS at the 50 mV point and at most 0.15 RS at the 0.5 mV point everywhere. p1db at the
  least-gain end 80.0 mV at ss_cold, noise at the most-gain end 11.5 nV/rtHz at ss_hot.
- The same with folded-cascode pair outputs: the floors became differences of PMOS and NMOS mirror
  currents and moved with the corner.
- Tap positions fitted to the measured cell curves: 2.3 dB at worst with the input cell at the top
  (which L1 rules out) and 2.9 dB with it second from the bottom.
- A pseudo-exponential single pair, degenerated: the law bows, fit error 1.9 to 8.9 dB, slope spread
  1.7 to 1.96.
- MSH from the input cell's own steering share: only 2.0 RS at the 50 mV point at ss_cold, because
  the input cell is mid-transition there.
Cause: each cell's most-gain end holds within 13.2 to 14.1 dB at every corner, but its least-gain end
moves about 4 dB a cell between fs hot and sf or ss cold, because the 32/0.5 um load diode at its
least current runs near velocity saturation (gm3 0.70 to 1.02 mS), and the weak-inversion transition
widens from 0.22 to 0.30 V with temperature. At the steep cold corners the law uses about 85 % of the
span, so its ends bend. The remedy lies in the cell's load at least gain, or in a W that follows the
law, and is still open (signoff/pending, law).

Compression at the 50 mV operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the study's stagger (from the bottom: cell 4, the input cell, cell 2, cell 3) the op_p1db bench,
which finds the vctl that holds 200 mV out for 50 mV in, read 57.3 mV at tt and 40.6 mV at ss_cold,
with a third harmonic of -31.7 and -27.0 dBc (schematic core). The taps of cell 4 and the input cell
sat only 37 mV apart, so at the 50 mV point the input cell was half steered (share 0.49 at tt) and
passed 55 mV on to cell 2. Cell 2 sat at least gain, its pair on the 0.1875 ig floor, and its own
output already carried -33.5 dBc of third harmonic. The attempts, all on the schematic core:

- The input cell's and cell 2's taps swapped: 71.3 mV at tt and 56.9 mV at ss_cold, noise at the
  0.5 mV point 11.6 nV/rtHz at tt.
- Cells steered from the back of the chain (cell 4, cell 3, the input cell, cell 2) with MSH still
  fed from cell 2's ib: 86.1 and 70.9 mV, but MSH read 0.62 RS at the 0.5 mV point at tt, because
  cell 2 is only partly steered there.
- The same order with MSH fed from cell 3's ib and the input cell's tap lowered to vcref (1 + 26/308):
  every row met at the five lock corners, but the least-gain end read 9.12 dB at fs, 85 C, 1.98 V
  with low passives, where cells 3 and 4 still hold shares of 0.11 and 0.21 at vcref - W.
- Moving the two lower taps up lowers that end but steepens the cold law (slope 155.5, 160.8 and
  165.8 dB/V at sf, -40 C, 1.62 V with high passives for 0, 4 and 8 um); doubling the control pairs'
  degeneration widened their tails and raised the hot end to 10.9 dB.

The taps were then placed with a sum of per-cell laws. Each cell's gain was simulated against its own
pair's control with the other pairs held at least gain, at the five lock corners and the twelve
crossings, and the sum reproduced the simulated law within 0.15 dB for four tap moves at three
crossings once the bypass, which needs two cells steered at once, was added as a correction. The taps
that leave the most margin on the span and slope rows with the input cell's tap no higher than
vcref (1 + 34/308) are r1 = vcref (1 - 52/308), r2 = vcref (1 - 8/308) and r3 = vcref (1 + 34/308),
and they hold every row with little to spare: span 6.83 dB at fs, 85 C, 1.98 V, slope 159.1 dB/V at
sf, -40 C, 1.62 V, compression 71.6 mV at ss_cold and noise 14.5 nV/rtHz at ss_hot. Raising the input
cell's tap further widens the law's margins but costs noise at the 0.5 mV point. The third harmonic
at 50 mV in is -35.9 to -40.3 dBc, short of the -40 dBc aimed at except at ss_hot.

Loop resizing for the straight law
----------------------------------
With the staggered law (about 135 dB/V at tt, against 340 to 628 dB/V where the first law's loop ran)
and the clamp, the integrator's 262 pF made every step slow. The model bench on the schematic core
read steps of 56.9 to 103.7 us at tt and 110.5 to 137.1 us at ss_cold, and a burst of 174 and 313 us.
The model was then run with the capacitor scaled, from the same block simulations, at tt, ss_cold and
fs_hot. Between 24 and 48 units a layer the steps fell less than in proportion, because the detector's
and the integrator's own lags take a floor of about 25 us, and the burst followed C almost in
proportion, because it is slewed from the clamp's top end.

27 units a layer (about 97 pF at tt) is the first attempt built. The model bench on the schematic core
reads, up and down:

==========  ==============  ==============  ===========
Corner      Steps up (us)   Steps down (us) Burst (us)
==========  ==============  ==============  ===========
tt          43.6 to 49.2    30.6 to 37.8    87.8
ss_cold     53.6 to 65.1    47.2 to 58.0    119.4
fs_hot      37.6 to 41.2    27.9 to 34.1    67.7
==========  ==============  ==============  ===========

Every figure is inside the specification's 20 to 100 us and the burst inside 150 us, but the steps
at ss_cold pass the second revision's 55 us budget. The cause is the integrator's slew current, which
bias_cgm sets: the int_clamp bench reads 0.31 uA at ss_cold and 0.69 uA at fs_hot, a spread of 2.3
times, and a 20 dB step is mostly slewed. A smaller C would bring ss_cold inside 55 us but puts the
fast corners near the 20 us floor. The remedy is a slew current that spreads less than the bias, and
is still open (signoff/pending, loop_resize).

Attempt 2, a resistor-referred slew current: M2, which feeds the tails' diode M3, was made a copy of
MWN (L 16, W 8) so that the tails carry a fixed share of I_W = vref / RX instead of bias_cgm's
current, with the integrator of "Integrator output mirror at the clamp's top end". The model bench
(model, from block simulations on the extracted core, signoff sim) read steps up of 48.0 to 53.8 us at tt, 52.7 to 56.8 at ss_cold and 46.3 to 51.9 at fs_hot, much
closer together, but 60.3 to 64.0 us at ss_hot and 23.5 us down at ff_cold, a spread of 2.7 times
against 2.9 before: with the current set by a resistor the settling follows R C, and the passives'
high and low corners move R and the MIM capacitance the same way. Reverted; a current that follows
C as well as R (or a Gm-C loop whose C and R cancel) is what the budget needs.

Integrator output mirror at the clamp's top end
-----------------------------------------------
The clean-clone run of 21bd9ab read int_output_headroom 10.1 mV at fs_hot (fs, 85 C, 1.62 V, low
passives) against at least 50 mV, with the other four corners and the twelve crossings at 52 to 81 mV.
Cause: the clamp's top end follows vcref, and at fs_hot it sits at 1.360 V, so the PMOS output
side had 0.26 V for the mirror M14 (Vdsat 107 mV) and its cascode M15 (Vdsat 77 mV). Split at best,
the two keep 38 mV each, so no cascode bias meets the row there; in weak inversion and hot, Vdsat
does not fall with width.
Fix: the cascodes M13 and M15 and their bias MB and MS are removed, M12 is the mirror's diode and M14
drives vctl alone; L 20 keeps its output resistance. signoff sim int_headroom (schematic) reads 153.8 mV
at fs_hot and 438.1 mV at tt. The mirror's copy now runs at vdd - vctl against the diode's Vsg, which shifts
the integrator's offset: int_offset (schematic) at tt over 30 samples reads -3.63 to 8.30 mV at three sigma (was
-5.81 to 6.49 mV in the run of 21bd9ab; limit 14 mV). The model bench (model, from block simulations on
the extracted core) with the new integrator reads
steps of 37.7 to 41.5 us up and 28.7 to 34.4 us down at fs_hot and 55.2 to 65.8 and 48.8 to 60.5 us at
ss_cold, within 0.7 us of the run of 21bd9ab, and int_dc's reach (schematic) 6.2 and 5.2 mV at fs_hot.

Clamp width and the span at ss, -40 C, low passives
---------------------------------------------------
law_span_high, the gain at the clamp's top end, read 56.6 dB at ss, -40 C, 1.62 V with low passives
(crossing ss_cold_low, extracted core) against at least 57 in the run of 21bd9ab; every other corner and crossing
reads 57.9 dB or more. The law there still rises at the top end (about 100 dB/V over the last
31 mV), so the clamp, not the cells, ends it, and the whole law sits about 4 dB lower there than at tt.
Attempt 1: RH and RL from 122 to 127 um, W from 0.249 to about 0.259 V. fwd_law (extracted core, signoff
sim) read 57.44 dB at
ss_cold_low and law_span_low 6.10 dB at fs, 85 C, 1.98 V with low passives (6.87 before), but the
top end, 242.6 to 258.2 mV above vcref over the corners and crossings in that run (int_clamp, schematic), scales to about
252.5 to 268.8 mV, past int_clamp_high's 265 mV at fs, 85 C, 1.98 V. Reverted. The row stays open in
signoff/pending with 56.6 dB; the remedy is a law whose place against vcref moves less with the
corner (design review, L1 and L4), or a clamp whose W spreads less than its 6 % now.

Simulation time
---------------
The clean-clone run of 21bd9ab took 50 min 40 s on eight cores (266 CPU-minutes) against about 25.
Summed per bench over corners and samples (the span of each run folder's files): steps 75 min (four
114 us transistor steps at 2.3 min each, at every corner, and a 400 us burst of 9 min at tt and
ss_cold), the model bench at the twelve crossings 30 min, loop 20, fwd_p1db at the crossings 16,
cm_step 16, the model bench 12, loop_mid 10 and op_p1db 10. The configurations ran one after another,
so the five steps folders, which start late, ran alone for the last 15 minutes of agc.
Every DC point of the integrator and every operating point of the forward path takes gmin stepping
with the kit's models under the compatibility mode that signoff sets (60 ms a point for the integrator,
2.4 s an operating point of the forward path), and a bisection of the integrator showed it comes and
goes with the value of one resistor (a plain 100 k or 200 k in place of R3 converged, 150 k or 300 k
did not), so it is the conditioning of the circuit and not one model; no option tried (itl2, gmin,
rshunt, abstol) removed it. The cuts keep every row, corner and sample:

- the loop's transients take 4 ns steps in place of 2 ns (a 0.5 to 5 mV step on the extracted core at
  tt: 43.79 us either way, output 0.06 mV apart, 81 s in place of 139 s);
- the transistor steps run 90 us after the step in place of 110 (the slowest settles in 66 us);
- the transistor burst (extracted core) starts from the loop's operating point with no input, where the integrator
  rests on the clamp's top (1.2995 V against the clamp's 1.2976 V at tt), in place of simulating
  100 us of silence, and runs 200 us after the edge: 89.42 us at tt either way, 2.6 min in place of 9;
- the integrator's DC tables at 2 mV and 10 mV in place of 1 and 5 mV, and the model's gain law at 15
  points in place of 21 (model bench at tt, model on the extracted core: settling 31.51 us down against 31.39, acquisition 88.14
  against 88.11 us; loop bench: 197.37 mV against 197.47, agree_db 0.070 against 0.071);
- cm_step's edges 2.5 us apart in place of 5 and 2 ns steps in place of 1 (Magic's extraction of the
  core: 358.2 ns against 358.3);
- the transistor steps and burst run in the loop bench after its three loops, from the same block
  simulations, in place of a steps bench that made them again at every corner and, having only a
  row of the project's own, was started late (10.9 minutes into the run of f11eb0b, ending at 23.0);
- the mismatch samples of the loop search a coarse law of 5 points over the clamp's range in place
  of 8 from 0.7 to 1.4 V;
- the rows of the longest benches of the project's own come first, so that signoff starts them early,
  and the three configurations run side by side.

The clean-clone run of f11eb0b had the first five cuts, the steps bench's row first and the
configurations side by side: 30 min 20 s on eight cores (212 CPU-minutes), green. The run of da97841
added the steps in the loop bench, the shorter coarse law and the present order of the rows: 32 min
5 s (230 CPU-minutes), green. Its loop folders took 21 minutes each beside the other benches, from
3.6 to 25.2 minutes into the run, and held five of agc's eight workers, so the benches after them
started late. Three more cuts followed:

- the integrator's clamp table at 2 mV only within 0.1 V of each end and at 20 mV across the middle,
  the search for the ends within 0.05 V of them, and its input at 20 mV: 416 DC points in place of
  704, 17 s in place of 38 s at tt, with the model bench's figures (model) at tt and ss_cold unchanged
  to 0.03 us;
- fwd_p1db and op_p1db without their 40 mV and 200 mV steps, which lie below and above every 1 dB point
  (75 to 100 mV), with the same figures at tt on the extracted core (92.86 and 88.11 mV);
- each transistor step runs 1.5 times the model's settling plus 10 us (at most 90 us) past the step,
  since settle_ratio fails past 1.25 in any case.

The clean-clone run of 6971fbe, with every cut above, took 27 min 14 s on eight cores (194
CPU-minutes) and was green; its figures at tt match the single-bench runs before the last cuts (the
0.5 to 5 mV step on transistors, extracted core, 43.64 us against 43.77 us in signoff sim loop, p1db 92.86 mV both). About 2 minutes over the 25 aimed at remain on the pending list.
