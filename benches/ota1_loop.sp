ota1 loop gain in integration and hold

* supply, references and input
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.2
vinp inps 0 0.6
vinn inns 0 0.6
rinp inps inp 100
rinn inns inn 100

* bias, spare outputs loaded like an amplifier
xbias vdd 0 ibias ib2 ib3 bias
rib2 vdd ib2 20k
rib3 vdd ib3 20k

* clocks
vph1 sph1 0 dc 0 pulse(0 {vdd} 0 0.3n 0.3n 54.7n 125n)
vph1b sph1b 0 dc {vdd} pulse({vdd} 0 0 0.3n 0.3n 54.7n 125n)
vph1d sph1d 0 dc 0 pulse(0 {vdd} 0 0.3n 0.3n 56.7n 125n)
vph1db sph1db 0 dc {vdd} pulse({vdd} 0 0 0.3n 0.3n 56.7n 125n)
vph2 sph2 0 dc 0 pulse(0 {vdd} 68n 0.3n 0.3n 52.7n 125n)
vph2b sph2b 0 dc {vdd} pulse({vdd} 0 68n 0.3n 0.3n 52.7n 125n)
rph1 sph1 ph1 100
rph1b sph1b ph1b 100
rph1d sph1d ph1d 100
rph1db sph1db ph1db 100
rph2 sph2 ph2 100
rph2b sph2b ph2b 100

* reset, separate for the amplifier so the ac runs can open its cmfb loop
vorst sorst 0 dc {vdd} pwl(0 {vdd} 500n {vdd} 500.3n 0)
vorstb sorstb 0 dc 0 pwl(0 0 500n 0 500.3n {vdd})
varst sarst 0 dc {vdd} pwl(0 {vdd} 500n {vdd} 500.3n 0)
varstb sarstb 0 dc 0 pwl(0 0 500n 0 500.3n {vdd})
rorst sorst orst 100
rorstb sorstb orstb 100
rarst sarst arst 100
rarstb sarstb arstb 100

* dac, elements 1 to 15 high and 16 to 30 low
vep_a sep_a 0 dc 0 pulse(0 {vdd} 70n 0.3n 0.3n 52.7n 125n)
vepb_a sepb_a 0 dc {vdd} pulse({vdd} 0 70n 0.3n 0.3n 52.7n 125n)
ven_a sen_a 0 dc 0
venb_a senb_a 0 dc {vdd}
vep_b sep_b 0 dc 0
vepb_b sepb_b 0 dc {vdd}
ven_b sen_b 0 dc 0 pulse(0 {vdd} 70n 0.3n 0.3n 52.7n 125n)
venb_b senb_b 0 dc {vdd} pulse({vdd} 0 70n 0.3n 0.3n 52.7n 125n)
rep_a sep_a ep_a 100
repb_a sepb_a epb_a 100
ren_a sen_a en_a 100
renb_a senb_a enb_a 100
rep_b sep_b ep_b 100
repb_b sepb_b epb_b 100
ren_b sen_b en_b 100
renb_b senb_b enb_b 100

* trim word 0
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100

* amplifier and its array
xota vdd 0 ainp ainn v1p v1n ibias vcm ph1 ph1b ph2 ph2b orst orstb ota1
xarray vdd 0 inp inn vrefp vrefn vcm vcmi vgp vgn v1p v1n ph1 ph1b ph1d ph1db ph2 ph2b arst arstb trim3 trim2
+ trim1 trim0 ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_b ep_b ep_b ep_b
+ ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a
+ epb_a epb_a epb_a epb_a epb_a epb_a epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b
+ epb_b epb_b epb_b en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_b en_b en_b
+ en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a
+ enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b
+ enb_b enb_b enb_b enb_b int1_array

* second integrator's array as load, its own amplifier replaced by its bias levels
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi vcmi vcmi vcm vcm ph1 ph1b ph1d ph1db ph2 ph2b arst arstb ep_a ep_a
+ ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b
+ ep_b ep_b ep_b ep_b ep_b ep_b ep_b epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a
+ epb_a epb_a epb_a epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b
+ en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_b en_b en_b en_b en_b en_b
+ en_b en_b en_b en_b en_b en_b en_b en_b en_b enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a
+ enb_a enb_a enb_a enb_a enb_a enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b
+ enb_b enb_b int2_array

* loop break at the amplifier inputs
* series sources inject the test signal, inductors behind open resistors hold the inputs at vcmi in the ac runs
vtp vgn ainp dc 0 ac 0
vtn vgp ainn dc 0 ac 0
rhp ainp hp 1e15
rhn ainn hn 1e15
lhp hp vcmi 1e6
lhn hn vcmi 1e6

* cmfb hold and common-mode break
* the sense node keeps the value that the transient left there. in the common-mode runs the amplifier's reset pins
* split the load gates off so the bench can drive them, and a replica of those gates loads the sense node.
rhs xota.sense hs 1e15
lhs hs shs 1e6
vhs shs 0 dc 0.6
rct xota.ctl sct 1e15
vct sct 0 dc 0.6 ac 0
rrep xota.sense rg 1e15
xrep1 vcm rg vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xrep2 vcm rg vdd vdd sg13_lv_pmos w=64u l=1u ng=8

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e11
save v(xota.sense) v(xota.ctl) v(v1p) v(v1n) v(vdd) v(vgp) v(vgn) v(ainp) v(ainn)
tran 4n 2.5u
let vd = v(vdd)[0]
meas tran sense_hold1 find v(xota.sense) at=2.428u
meas tran sense_hold2 find v(xota.sense) at=2.494u
set vdv = $&vd
set hold1 = $&sense_hold1
set hold2 = $&sense_hold2

* ac runs
alter rhp = 1
alter rhn = 1
alter rhs = 1
alter vorst dc = 0
alter vorstb dc = $vdv
alter varst dc = 0
alter varstb dc = $vdv

* integration phase
alter vph1 dc = 0
alter vph1b dc = $vdv
alter vph1d dc = 0
alter vph1db dc = $vdv
alter vph2 dc = $vdv
alter vph2b dc = 0
alter vep_a dc = $vdv
alter vepb_a dc = 0
alter ven_b dc = $vdv
alter venb_b dc = 0
alter vhs dc = $hold2
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 40 10k 3g
let gd2 = -(v(vgp)-v(vgn))/(v(ainn)-v(ainp))
let mag_d2 = db(gd2)
let ph_d2 = 180/pi*cph(gd2)
meas ac ugf_d2 when mag_d2=0
meas ac phase_d2 find ph_d2 when mag_d2=0
meas ac lowph_d2 find ph_d2 at=10k
let pm_d2 = 180 + phase_d2
if abs(lowph_d2) < 30
  set pm = $&pm_d2
  set ugf = $&ugf_d2
end

* common mode in the integration phase
alter vtp ac = 0
alter vtn ac = 0
alter vorst dc = $vdv
alter rct = 1m
alter rrep = 1
alter vct dc = $hold2
alter vct ac = 1
ac dec 40 10k 3g
let gc2 = -v(xota.sense)/v(xota.ctl)
let mag_c2 = db(gc2)
let ph_c2 = 180/pi*cph(gc2)
meas ac ugf_c2 when mag_c2=0
meas ac phase_c2 find ph_c2 when mag_c2=0
let pm_c2 = 180 + phase_c2
set cm2 = $&pm_c2

* hold phase
alter vph1 dc = $vdv
alter vph1b dc = 0
alter vph1d dc = $vdv
alter vph1db dc = 0
alter vph2 dc = 0
alter vph2b dc = $vdv
alter vep_a dc = 0
alter vepb_a dc = $vdv
alter ven_b dc = 0
alter venb_b dc = $vdv
alter vhs dc = $hold1
alter vct dc = $hold1
ac dec 40 10k 3g
let gc1 = -v(xota.sense)/v(xota.ctl)
let mag_c1 = db(gc1)
let ph_c1 = 180/pi*cph(gc1)
meas ac ugf_c1 when mag_c1=0
meas ac phase_c1 find ph_c1 when mag_c1=0
let pm_c1 = 180 + phase_c1
set cm1 = $&pm_c1

alter vct ac = 0
alter rct = 1e15
alter rrep = 1e15
alter vorst dc = 0
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 40 10k 3g
let gd1 = -(v(vgp)-v(vgn))/(v(ainn)-v(ainp))
let mag_d1 = db(gd1)
let ph_d1 = 180/pi*cph(gd1)
meas ac ugf_d1 when mag_d1=0
meas ac phase_d1 find ph_d1 when mag_d1=0
meas ac lowph_d1 find ph_d1 at=10k
let pm_d1 = 180 + phase_d1
if abs(lowph_d1) < 30
  set hold_pm = $&pm_d1
  set hold_ugf = $&ugf_d1
end

* the worse of the two common-mode margins
let cm_a = $cm1
let cm_b = $cm2
let cm_pm = cm_a
if cm_b < cm_a
  let cm_pm = cm_b
end
echo "pm_deg = $pm"
echo "hold_pm_deg = $hold_pm"
echo "cm_pm_deg = $&cm_pm"
echo "ugf_hz = $ugf"
echo "hold_ugf_hz = $hold_ugf"
.endc

.end
