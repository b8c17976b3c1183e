OTA1 loop gain in the first integrator, integration and hold
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp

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

* bias, the third output loaded like an amplifier
xbias vdd 0 ibias ib2 ib3 bias
rib3 vdd ib3 20k

* switch gates held by dc levels, set per phase in the control block
vph1 sph1 0 0
vph1b sph1b 0 {vdd}
vph1d sph1d 0 0
vph1db sph1db 0 {vdd}
vph2 sph2 0 {vdd}
vph2b sph2b 0 0
rph1 sph1 ph1 100
rph1b sph1b ph1b 100
rph1d sph1d ph1d 100
rph1db sph1db ph1db 100
rph2 sph2 ph2 100
rph2b sph2b ph2b 100
vrst srst 0 dc 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
vrstb srstb 0 dc {vdd} pwl(0 0 50n 0 50.3n {vdd})
rrst srst rst 100
rrstb srstb rstb 100

* elements 1 to 15 on vrefp and 16 to 30 on vrefn in phase 2, all open in phase 1
vep_a sep_a 0 {vdd}
vepb_a sepb_a 0 0
ven_a sen_a 0 0
venb_a senb_a 0 {vdd}
vep_b sep_b 0 0
vepb_b sepb_b 0 {vdd}
ven_b sen_b 0 {vdd}
venb_b senb_b 0 0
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

* first integrator, opened between its virtual grounds and the amplifier inputs
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi v1p v1n vgp vgn ainp ainn ibias ph1 ph1b ph1d ph1db ph2 ph2b rst rstb
+ trim3 trim2 trim1 trim0 ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_b ep_b
+ ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b epb_a epb_a epb_a epb_a epb_a epb_a epb_a
+ epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b
+ epb_b epb_b epb_b epb_b epb_b en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a
+ en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b en_b enb_a enb_a enb_a enb_a enb_a
+ enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b
+ enb_b enb_b enb_b enb_b enb_b enb_b enb_b int1

* second integrator as load
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi v2p v2n ib2 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb ep_a ep_a ep_a ep_a
+ ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_a ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b ep_b
+ ep_b ep_b ep_b ep_b ep_b epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a epb_a
+ epb_a epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b epb_b en_a en_a
+ en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_a en_b en_b en_b en_b en_b en_b en_b en_b
+ en_b en_b en_b en_b en_b en_b en_b enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a enb_a
+ enb_a enb_a enb_a enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b enb_b
+ int2
ldcv2p vcmi xint2.vgp 1k
ldcv2n vcmi xint2.vgn 1k

* differential loop break
* Series sources between the virtual grounds and the amplifier inputs inject the test signal. In the ac runs
* the inputs take their dc from vcmi through 1 MH behind resistors that stay open through the transients.
vtp vgn ainp dc 0 ac 0
vtn vgp ainn dc 0 ac 0
rhp ainp hp 1e15
rhn ainn hn 1e15
lhp hp vcmi 1e6
lhn hn vcmi 1e6

* common-mode loop break at the sense node
* The loop gain is Y/Ys - 1, with Y the admittance that the test source sees through 1 F and Ys the same with
* both outputs shorted for ac. The sense node keeps the dc that the transient left there through 1 kH.
vholdcm holdcm_source 0 0.6
lholdcm holdcm_source holdcm 1k
rholdcm holdcm xint1.xota.sense 1e15
vtestcm testcm 0 dc 0 ac 1
ctestcm testcm xint1.xota.sense 1e-18
cshortp v1p 0 1e-18
cshortn v1n 0 1e-18
vhold2 hold2_source 0 0.7
lhold2 hold2_source hold2 1k
rhold2 hold2 xint2.xota.cmc 1e15

* 100 Gohm from every node lets the operating point converge and moves no figure
.options method=gear reltol=1e-4 rshunt=1e11

.control
set num_threads=1

* integration phase, settled after reset
tran 1n 400n
let vddv = v(vdd)[0]
set vddv = "$&vddv"
let sense = v(xint1.xota.sense)[length(v(xint1.xota.sense)) - 1]
let cmc2 = v(xint2.xota.cmc)[length(v(xint2.xota.cmc)) - 1]
let v1cm = (v(v1p)[length(v(v1p)) - 1] + v(v1n)[length(v(v1n)) - 1]) / 2
echo "phase 2: sense $&sense, int2 cmc $&cmc2, v1 common mode $&v1cm"
alter vholdcm dc = sense
alter vhold2 dc = cmc2
alter rholdcm r = 1
alter rhold2 r = 1
alter rhp r = 1
alter rhn r = 1
alter vrst dc = 0
alter vrstb dc = $vddv

* differential
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 40 10k 3g
let gd = -(v(vgp) - v(vgn)) / (v(ainn) - v(ainp))
let gd_db = db(gd)
let gd_deg = 180 / pi * cph(gd)
meas ac dm_gain_p2 find gd_db at=10k
meas ac dm_fc_p2 when gd_db=0
meas ac dm_phase_p2 find gd_deg when gd_db=0
let dmpm = 180 + dm_phase_p2
set dm_pm_p2 = "$&dmpm"
alter vtp ac = 0
alter vtn ac = 0

* common mode
alter ctestcm c = 1
ac dec 40 10k 3g
let yc = i(vtestcm)
set ycplot = $curplot
alter cshortp c = 1
alter cshortn c = 1
ac dec 40 10k 3g
let ycs = i(vtestcm)
let cmloop = {$ycplot}.yc / ycs - 1
let cmloop_db = db(cmloop)
let cmloop_deg = 180 / pi * cph(cmloop)
meas ac cm_gain_p2 find cmloop_db at=10k
meas ac cm_fc_p2 when cmloop_db=0
meas ac cm_phase_p2 find cmloop_deg when cmloop_db=0
let cmpm = 180 + cm_phase_p2
set cm_pm_p2 = "$&cmpm"
alter cshortp c = 1e-18
alter cshortn c = 1e-18
alter ctestcm c = 1e-18
echo "pm_deg = $dm_pm_p2"

* hold phase, settled again after reset
alter rholdcm r = 1e15
alter rhold2 r = 1e15
alter rhp r = 1e15
alter rhn r = 1e15
alter vrst dc = 0
alter vrstb dc = $vddv
alter vph1 dc = $vddv
alter vph1b dc = 0
alter vph1d dc = $vddv
alter vph1db dc = 0
alter vph2 dc = 0
alter vph2b dc = $vddv
alter vep_a dc = 0
alter vepb_a dc = $vddv
alter ven_b dc = 0
alter venb_b dc = $vddv
tran 1n 400n
let vddv = v(vdd)[0]
set vddv = "$&vddv"
let sense = v(xint1.xota.sense)[length(v(xint1.xota.sense)) - 1]
let cmc2 = v(xint2.xota.cmc)[length(v(xint2.xota.cmc)) - 1]
let v1cm = (v(v1p)[length(v(v1p)) - 1] + v(v1n)[length(v(v1n)) - 1]) / 2
echo "phase 1: sense $&sense, int2 cmc $&cmc2, v1 common mode $&v1cm"
alter vholdcm dc = sense
alter vhold2 dc = cmc2
alter rholdcm r = 1
alter rhold2 r = 1
alter rhp r = 1
alter rhn r = 1
alter vrst dc = 0
alter vrstb dc = $vddv

* differential
alter vtp ac = 0.5
alter vtn ac = -0.5
ac dec 40 10k 3g
let gd = -(v(vgp) - v(vgn)) / (v(ainn) - v(ainp))
let gd_db = db(gd)
let gd_deg = 180 / pi * cph(gd)
meas ac dm_gain_p1 find gd_db at=10k
meas ac dm_fc_p1 when gd_db=0
meas ac dm_phase_p1 find gd_deg when gd_db=0
let dmpm = 180 + dm_phase_p1
set dm_pm_p1 = "$&dmpm"
alter vtp ac = 0
alter vtn ac = 0

* common mode
alter ctestcm c = 1
ac dec 40 10k 3g
let yc = i(vtestcm)
set ycplot = $curplot
alter cshortp c = 1
alter cshortn c = 1
ac dec 40 10k 3g
let ycs = i(vtestcm)
let cmloop = {$ycplot}.yc / ycs - 1
let cmloop_db = db(cmloop)
let cmloop_deg = 180 / pi * cph(cmloop)
meas ac cm_gain_p1 find cmloop_db at=10k
meas ac cm_fc_p1 when cmloop_db=0
meas ac cm_phase_p1 find cmloop_deg when cmloop_db=0
let cmpm = 180 + cm_phase_p1
set cm_pm_p1 = "$&cmpm"
alter cshortp c = 1e-18
alter cshortn c = 1e-18
alter ctestcm c = 1e-18
echo "hold_pm_deg = $dm_pm_p1"
let cm_pm = $cm_pm_p1
if $cm_pm_p2 < cm_pm
  let cm_pm = $cm_pm_p2
end
echo "cm_pm_deg = $&cm_pm"
.endc

.end
