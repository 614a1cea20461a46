* out_stage gain, bandwidth and offset

Vsup vdd 0 {vdd}
Xbias vdd 0 gc ib det int bias_cgm
Xdut vdd 0 inp inn outp outn ib vcm out_stage

* unused bias outputs into receiver diodes
XLGC gc gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XLDET det det 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XLINT int int 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029

* drive through an estimated 2 kOhm VGA output per side, biased from the stage's own vcm
Vip sp vcm dc 0 ac 0.5
Vin sn vcm dc 0 ac -0.5
Rsp sp inp 2k
Rsn sn inn 2k

* sampling input 0.5 pF and peak detector 0.1 pF per side
Csp outp 0 0.5p
Csn outn 0 0.5p
Cdp outp 0 0.1p
Cdn outn 0 0.1p

.save v(outp) v(outn) i(vsup)

.control
ac dec 40 100k 2G
let gain = db(v(outp)-v(outn))
meas ac gain_db find gain at=5e6
meas ac gain_ref find gain at=1e6
let level = gain_ref - 3
meas ac bw when gain=$&level fall=1
let bw_mhz = bw*1e-6
echo "bw_mhz = $&bw_mhz"

* DC levels from a short transient
tran 10n 3u
let diff = v(outp)-v(outn)
meas tran out_dc find diff at=2.9u
meas tran out_cm find v(outp) at=2.9u
meas tran isupply find i(vsup) at=2.9u
let offset_mv = out_dc*1e3
let supply_ua = -isupply*1e6
echo "offset_mv = $&offset_mv"
echo "out_cm_v = $&out_cm"
echo "supply_ua = $&supply_ua"
.endc

.end
