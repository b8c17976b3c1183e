OTA2 loop gain in the second integrator, both phases
.include $ROOT/spice/int2.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp

* supply and references
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vvrefp vrefp_source 0 0.85
rvrefp vrefp_source vrefp 2
vvrefn vrefn_source 0 0.35
rvrefn vrefn_source vrefn 2
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 10
vvcmi vcmi_source 0 0.2
rvcmi vcmi_source vcmi 10

* first integrator output, held at its common mode
vv1p v1p_source 0 0.6
rv1p v1p_source v1p 100
vv1n v1n_source 0 0.6
rv1n v1n_source v1n 100

* switch gates held by dc levels, set per phase in the control block
vph1 ph1_source 0 0
rph1 ph1_source ph1 100
vph1b ph1b_source 0 {vdd}
rph1b ph1b_source ph1b 100
vph1d ph1d_source 0 0
rph1d ph1d_source ph1d 100
vph1db ph1db_source 0 {vdd}
rph1db ph1db_source ph1db 100
vph2 ph2_source 0 0
rph2 ph2_source ph2 100
vph2b ph2b_source 0 {vdd}
rph2b ph2b_source ph2b 100
vlck lck_source 0 0
rlck lck_source lck 100
vrst rst_source 0 dc 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
rrst rst_source rst 100
vrstb rstb_source 0 dc {vdd} pwl(0 0 50n 0 50.3n {vdd})
rrstb rstb_source rstb 100

* element lines, code 15 in phase 2 and all open in phase 1
vep1 ep1_source 0 0
rep1 ep1_source ep1 200
vepb1 epb1_source 0 {vdd}
repb1 epb1_source epb1 200
ven1 en1_source 0 0
ren1 en1_source en1 200
venb1 enb1_source 0 {vdd}
renb1 enb1_source enb1 200
vep2 ep2_source 0 0
rep2 ep2_source ep2 200
vepb2 epb2_source 0 {vdd}
repb2 epb2_source epb2 200
ven2 en2_source 0 0
ren2 en2_source en2 200
venb2 enb2_source 0 {vdd}
renb2 enb2_source enb2 200
vep3 ep3_source 0 0
rep3 ep3_source ep3 200
vepb3 epb3_source 0 {vdd}
repb3 epb3_source epb3 200
ven3 en3_source 0 0
ren3 en3_source en3 200
venb3 enb3_source 0 {vdd}
renb3 enb3_source enb3 200
vep4 ep4_source 0 0
rep4 ep4_source ep4 200
vepb4 epb4_source 0 {vdd}
repb4 epb4_source epb4 200
ven4 en4_source 0 0
ren4 en4_source en4 200
venb4 enb4_source 0 {vdd}
renb4 enb4_source enb4 200
vep5 ep5_source 0 0
rep5 ep5_source ep5 200
vepb5 epb5_source 0 {vdd}
repb5 epb5_source epb5 200
ven5 en5_source 0 0
ren5 en5_source en5 200
venb5 enb5_source 0 {vdd}
renb5 enb5_source enb5 200
vep6 ep6_source 0 0
rep6 ep6_source ep6 200
vepb6 epb6_source 0 {vdd}
repb6 epb6_source epb6 200
ven6 en6_source 0 0
ren6 en6_source en6 200
venb6 enb6_source 0 {vdd}
renb6 enb6_source enb6 200
vep7 ep7_source 0 0
rep7 ep7_source ep7 200
vepb7 epb7_source 0 {vdd}
repb7 epb7_source epb7 200
ven7 en7_source 0 0
ren7 en7_source en7 200
venb7 enb7_source 0 {vdd}
renb7 enb7_source enb7 200
vep8 ep8_source 0 0
rep8 ep8_source ep8 200
vepb8 epb8_source 0 {vdd}
repb8 epb8_source epb8 200
ven8 en8_source 0 0
ren8 en8_source en8 200
venb8 enb8_source 0 {vdd}
renb8 enb8_source enb8 200
vep9 ep9_source 0 0
rep9 ep9_source ep9 200
vepb9 epb9_source 0 {vdd}
repb9 epb9_source epb9 200
ven9 en9_source 0 0
ren9 en9_source en9 200
venb9 enb9_source 0 {vdd}
renb9 enb9_source enb9 200
vep10 ep10_source 0 0
rep10 ep10_source ep10 200
vepb10 epb10_source 0 {vdd}
repb10 epb10_source epb10 200
ven10 en10_source 0 0
ren10 en10_source en10 200
venb10 enb10_source 0 {vdd}
renb10 enb10_source enb10 200
vep11 ep11_source 0 0
rep11 ep11_source ep11 200
vepb11 epb11_source 0 {vdd}
repb11 epb11_source epb11 200
ven11 en11_source 0 0
ren11 en11_source en11 200
venb11 enb11_source 0 {vdd}
renb11 enb11_source enb11 200
vep12 ep12_source 0 0
rep12 ep12_source ep12 200
vepb12 epb12_source 0 {vdd}
repb12 epb12_source epb12 200
ven12 en12_source 0 0
ren12 en12_source en12 200
venb12 enb12_source 0 {vdd}
renb12 enb12_source enb12 200
vep13 ep13_source 0 0
rep13 ep13_source ep13 200
vepb13 epb13_source 0 {vdd}
repb13 epb13_source epb13 200
ven13 en13_source 0 0
ren13 en13_source en13 200
venb13 enb13_source 0 {vdd}
renb13 enb13_source enb13 200
vep14 ep14_source 0 0
rep14 ep14_source ep14 200
vepb14 epb14_source 0 {vdd}
repb14 epb14_source epb14 200
ven14 en14_source 0 0
ren14 en14_source en14 200
venb14 enb14_source 0 {vdd}
renb14 enb14_source enb14 200
vep15 ep15_source 0 0
rep15 ep15_source ep15 200
vepb15 epb15_source 0 {vdd}
repb15 epb15_source epb15 200
ven15 en15_source 0 0
ren15 en15_source en15 200
venb15 enb15_source 0 {vdd}
renb15 enb15_source enb15 200
vep16 ep16_source 0 0
rep16 ep16_source ep16 200
vepb16 epb16_source 0 {vdd}
repb16 epb16_source epb16 200
ven16 en16_source 0 0
ren16 en16_source en16 200
venb16 enb16_source 0 {vdd}
renb16 enb16_source enb16 200
vep17 ep17_source 0 0
rep17 ep17_source ep17 200
vepb17 epb17_source 0 {vdd}
repb17 epb17_source epb17 200
ven17 en17_source 0 0
ren17 en17_source en17 200
venb17 enb17_source 0 {vdd}
renb17 enb17_source enb17 200
vep18 ep18_source 0 0
rep18 ep18_source ep18 200
vepb18 epb18_source 0 {vdd}
repb18 epb18_source epb18 200
ven18 en18_source 0 0
ren18 en18_source en18 200
venb18 enb18_source 0 {vdd}
renb18 enb18_source enb18 200
vep19 ep19_source 0 0
rep19 ep19_source ep19 200
vepb19 epb19_source 0 {vdd}
repb19 epb19_source epb19 200
ven19 en19_source 0 0
ren19 en19_source en19 200
venb19 enb19_source 0 {vdd}
renb19 enb19_source enb19 200
vep20 ep20_source 0 0
rep20 ep20_source ep20 200
vepb20 epb20_source 0 {vdd}
repb20 epb20_source epb20 200
ven20 en20_source 0 0
ren20 en20_source en20 200
venb20 enb20_source 0 {vdd}
renb20 enb20_source enb20 200
vep21 ep21_source 0 0
rep21 ep21_source ep21 200
vepb21 epb21_source 0 {vdd}
repb21 epb21_source epb21 200
ven21 en21_source 0 0
ren21 en21_source en21 200
venb21 enb21_source 0 {vdd}
renb21 enb21_source enb21 200
vep22 ep22_source 0 0
rep22 ep22_source ep22 200
vepb22 epb22_source 0 {vdd}
repb22 epb22_source epb22 200
ven22 en22_source 0 0
ren22 en22_source en22 200
venb22 enb22_source 0 {vdd}
renb22 enb22_source enb22 200
vep23 ep23_source 0 0
rep23 ep23_source ep23 200
vepb23 epb23_source 0 {vdd}
repb23 epb23_source epb23 200
ven23 en23_source 0 0
ren23 en23_source en23 200
venb23 enb23_source 0 {vdd}
renb23 enb23_source enb23 200
vep24 ep24_source 0 0
rep24 ep24_source ep24 200
vepb24 epb24_source 0 {vdd}
repb24 epb24_source epb24 200
ven24 en24_source 0 0
ren24 en24_source en24 200
venb24 enb24_source 0 {vdd}
renb24 enb24_source enb24 200
vep25 ep25_source 0 0
rep25 ep25_source ep25 200
vepb25 epb25_source 0 {vdd}
repb25 epb25_source epb25 200
ven25 en25_source 0 0
ren25 en25_source en25 200
venb25 enb25_source 0 {vdd}
renb25 enb25_source enb25 200
vep26 ep26_source 0 0
rep26 ep26_source ep26 200
vepb26 epb26_source 0 {vdd}
repb26 epb26_source epb26 200
ven26 en26_source 0 0
ren26 en26_source en26 200
venb26 enb26_source 0 {vdd}
renb26 enb26_source enb26 200
vep27 ep27_source 0 0
rep27 ep27_source ep27 200
vepb27 epb27_source 0 {vdd}
repb27 epb27_source epb27 200
ven27 en27_source 0 0
ren27 en27_source en27 200
venb27 enb27_source 0 {vdd}
renb27 enb27_source enb27 200
vep28 ep28_source 0 0
rep28 ep28_source ep28 200
vepb28 epb28_source 0 {vdd}
repb28 epb28_source epb28 200
ven28 en28_source 0 0
ren28 en28_source en28 200
venb28 enb28_source 0 {vdd}
renb28 enb28_source enb28 200
vep29 ep29_source 0 0
rep29 ep29_source ep29 200
vepb29 epb29_source 0 {vdd}
repb29 epb29_source epb29 200
ven29 en29_source 0 0
ren29 en29_source en29 200
venb29 enb29_source 0 {vdd}
renb29 enb29_source enb29 200
vep30 ep30_source 0 0
rep30 ep30_source ep30 200
vepb30 epb30_source 0 {vdd}
repb30 epb30_source epb30 200
ven30 en30_source 0 0
ren30 en30_source en30 200
venb30 enb30_source 0 {vdd}
renb30 enb30_source enb30 200

* bias
xbias vdd 0 iota1 iota2 imdac bias

* second integrator
xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi v2p v2n iota2 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb ep1 ep2 ep3
+ ep4 ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14 ep15 ep16 ep17 ep18 ep19 ep20 ep21 ep22 ep23 ep24 ep25 ep26
+ ep27 ep28 ep29 ep30 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14 epb15 epb16
+ epb17 epb18 epb19 epb20 epb21 epb22 epb23 epb24 epb25 epb26 epb27 epb28 epb29 epb30 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28
+ en29 en30 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18
+ enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 int2

* residue stage and back end as load
xmdac vdd 0 v2p v2n vrefp vrefn vcm vcmi resp resn imdac ph1 ph1b ph1d ph1db ph2 ph2b rst rstb ep1 ep2 ep3 ep4
+ ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14 ep15 ep16 ep17 ep18 ep19 ep20 ep21 ep22 ep23 ep24 ep25 ep26
+ ep27 ep28 ep29 ep30 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14 epb15 epb16
+ epb17 epb18 epb19 epb20 epb21 epb22 epb23 epb24 epb25 epb26 epb27 epb28 epb29 epb30 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28
+ en29 en30 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18
+ enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 mdac
xbackp resp 0 cap_cmim w=18.2u l=18.2u
xbackn resn 0 cap_cmim w=18.2u l=18.2u
* floating summing and input nodes of the load stage take their dc through 1 kH
ldcvgp vcmi xmdac.vgp 1k
ldcvgn vcmi xmdac.vgn 1k
ldcsump vcmi xmdac.xarray.sump 1k
ldcsumn vcmi xmdac.xarray.sumn 1k

* flash as load, comparators in reset
xflash vdd 0 v2p v2n vrefp vrefn lck ph1 ph1b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
+ tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 flash

* loop break at the amplifier inputs
* The inputs take their dc from vcmi through 1 kH and the test signal through 1 F. The loop gain
* is Y/Ys - 1, with Y the admittance that the test source sees and Ys the same with both outputs
* shorted for ac, which removes only the return path. The test and short capacitors sit at 1e-18 F
* until the control block switches them to 1 F.
lbreakp vcmi xint2.vgp 1k
lbreakn vcmi xint2.vgn 1k
vtestp testp 0 dc 0 ac 0.5
ctestp testp xint2.vgp 1e-18
vtestn testn 0 dc 0 ac -0.5
ctestn testn xint2.vgn 1e-18
cshortp v2p 0 1e-18
cshortn v2n 0 1e-18

* common-mode loop break at the cmfb node, same method
* The hold resistors stay open through the settling transient and close for the ac runs.
vholdcm holdcm_source 0 0.7
lholdcm holdcm_source holdcm 1k
rholdcm holdcm xint2.xota.cmc 1e15
vtestcm testcm 0 dc 0 ac 1
ctestcm testcm xint2.xota.cmc 1e-18
vholdmd holdmd_source 0 0.7
lholdmd holdmd_source holdmd 1k
rholdmd holdmd xmdac.xota.cmc 1e15

* 1 Gohm from every node lets the operating point converge and moves no figure
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1
op
let vddv = v(vdd_source)
set vddv = "$&vddv"
set code = 15

* phase 2
alter vph1 dc = 0
alter vph1b dc = $vddv
alter vph1d dc = 0
alter vph1db dc = $vddv
alter vph2 dc = $vddv
alter vph2b dc = 0
alter vlck dc = 0
let k = 1
while k <= 30
  if k <= $code
    alter vep$&k dc = $vddv
    alter vepb$&k dc = 0
    alter ven$&k dc = 0
    alter venb$&k dc = $vddv
  else
    alter vep$&k dc = 0
    alter vepb$&k dc = $vddv
    alter ven$&k dc = $vddv
    alter venb$&k dc = 0
  end
  let k = k + 1
end

* cmfb nodes settle after reset, then hold their last value
alter rholdcm r = 1e15
alter rholdmd r = 1e15
tran 1n 200n
let cmc = v(xint2.xota.cmc)[length(v(xint2.xota.cmc)) - 1]
let cmcmdac = v(xmdac.xota.cmc)[length(v(xmdac.xota.cmc)) - 1]
let v2cm = (v(v2p)[length(v(v2p)) - 1] + v(v2n)[length(v(v2n)) - 1]) / 2
echo "phase 2 hold: cmc $&cmc, mdac cmc $&cmcmdac, v2 common mode $&v2cm"
alter vholdcm dc = cmc
alter vholdmd dc = cmcmdac
alter rholdcm r = 1
alter rholdmd r = 1

* differential
alter ctestp c = 1
alter ctestn c = 1
ac dec 20 100k 2g
let yd = (i(vtestp) - i(vtestn)) / 2
set ydplot = $curplot
alter cshortp c = 1
alter cshortn c = 1
ac dec 20 100k 2g
let ys = (i(vtestp) - i(vtestn)) / 2
let loop = {$ydplot}.yd / ys - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dm_gain_p2 find loop_db at=100k
meas ac dm_fc_p2 when loop_db=0
meas ac dm_phase_p2 find loop_deg when loop_db=0
let pm = 180 + dm_phase_p2
echo "pm_deg = $&pm"
alter cshortp c = 1e-18
alter cshortn c = 1e-18
alter ctestp c = 1e-18
alter ctestn c = 1e-18

* common mode
alter ctestcm c = 1
ac dec 20 100k 2g
let yc = i(vtestcm)
set ycplot = $curplot
alter cshortp c = 1
alter cshortn c = 1
ac dec 20 100k 2g
let ycs = i(vtestcm)
let cmloop = {$ycplot}.yc / ycs - 1
let cmloop_db = db(cmloop)
let cmloop_deg = 180 / pi * cph(cmloop)
meas ac cm_gain_p2 find cmloop_db at=100k
meas ac cm_fc_p2 when cmloop_db=0
meas ac cm_phase_p2 find cmloop_deg when cmloop_db=0
alter cshortp c = 1e-18
alter cshortn c = 1e-18
alter ctestcm c = 1e-18
let cm_pm_p2 = 180 + cm_phase_p2
set cm_pm_p2 = "$&cm_pm_p2"

* phase 1
alter vph1 dc = $vddv
alter vph1b dc = 0
alter vph1d dc = $vddv
alter vph1db dc = 0
alter vph2 dc = 0
alter vph2b dc = $vddv
alter vlck dc = 0
let k = 1
while k <= 30
  alter vep$&k dc = 0
  alter vepb$&k dc = $vddv
  alter ven$&k dc = 0
  alter venb$&k dc = $vddv
  let k = k + 1
end

* cmfb nodes settle after reset, then hold their last value
alter rholdcm r = 1e15
alter rholdmd r = 1e15
tran 1n 200n
let cmc = v(xint2.xota.cmc)[length(v(xint2.xota.cmc)) - 1]
let cmcmdac = v(xmdac.xota.cmc)[length(v(xmdac.xota.cmc)) - 1]
let v2cm = (v(v2p)[length(v(v2p)) - 1] + v(v2n)[length(v(v2n)) - 1]) / 2
echo "phase 1 hold: cmc $&cmc, mdac cmc $&cmcmdac, v2 common mode $&v2cm"
alter vholdcm dc = cmc
alter vholdmd dc = cmcmdac
alter rholdcm r = 1
alter rholdmd r = 1

* differential
alter ctestp c = 1
alter ctestn c = 1
ac dec 20 100k 2g
let yd = (i(vtestp) - i(vtestn)) / 2
set ydplot = $curplot
alter cshortp c = 1
alter cshortn c = 1
ac dec 20 100k 2g
let ys = (i(vtestp) - i(vtestn)) / 2
let loop = {$ydplot}.yd / ys - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dm_gain_p1 find loop_db at=100k
meas ac dm_fc_p1 when loop_db=0
meas ac dm_phase_p1 find loop_deg when loop_db=0
let hold_pm = 180 + dm_phase_p1
echo "hold_pm_deg = $&hold_pm"
alter cshortp c = 1e-18
alter cshortn c = 1e-18
alter ctestp c = 1e-18
alter ctestn c = 1e-18

* common mode
alter ctestcm c = 1
ac dec 20 100k 2g
let yc = i(vtestcm)
set ycplot = $curplot
alter cshortp c = 1
alter cshortn c = 1
ac dec 20 100k 2g
let ycs = i(vtestcm)
let cmloop = {$ycplot}.yc / ycs - 1
let cmloop_db = db(cmloop)
let cmloop_deg = 180 / pi * cph(cmloop)
meas ac cm_gain_p1 find cmloop_db at=100k
meas ac cm_fc_p1 when cmloop_db=0
meas ac cm_phase_p1 find cmloop_deg when cmloop_db=0
alter cshortp c = 1e-18
alter cshortn c = 1e-18
alter ctestcm c = 1e-18
let cm_pm = 180 + cm_phase_p1
if $cm_pm_p2 < cm_pm
  let cm_pm = $cm_pm_p2
end
echo "cm_pm_deg = $&cm_pm"

.endc

.end
