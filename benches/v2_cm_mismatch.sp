V2 common mode at the comparators, second integrator with the flash and residue stage as load
.include $ROOT/spice/int2.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp

.param period=125n edge=0.3n reset_cycles=2
.param amplitude=0.135 frequency=1meg

* supply and references, decoupled on the board
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Cdd vdd 0 1n
Vrefp vrefp_source 0 0.85
Rrefp vrefp_source vrefp 2
Crefp vrefp 0 100p
Vrefn vrefn_source 0 0.35
Rrefn vrefn_source vrefn 2
Crefn vrefn 0 100p
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 10
Ccm vcm 0 100p
Vcmi vcmi_source 0 0.2
Rcmi vcmi_source vcmi 10
Ccmi vcmi 0 100p

* first integrator output, 0.27 V differential at 1 MHz so that the code moves every cycle
Vv1p v1p_source 0 sin(0.6 {amplitude} {frequency} 0 0 30)
Rv1p v1p_source v1p 100
Vv1n v1n_source 0 sin(0.6 {-amplitude} {frequency} 0 0 30)
Rv1n v1n_source v1n 100

* clocks
Vp1 p1_source 0 pulse(0 {vdd} 0 {edge} {edge} {55n-edge} {period})
Rp1 p1_source p1 50
Vp1d p1d_source 0 pulse(0 {vdd} 0 {edge} {edge} {57n-edge} {period})
Rp1d p1d_source p1d 50
Vp2 p2_source 0 pulse(0 {vdd} 68n {edge} {edge} {53n-edge} {period})
Rp2 p2_source p2 50
Vp2d p2d_source 0 pulse(0 {vdd} 70n {edge} {edge} {53n-edge} {period})
Rp2d p2d_source p2d 50
Vpl pl_source 0 pulse(0 {vdd} 58n {edge} {edge} {67n-2*edge} {period})
Rpl pl_source pl 50
Vrstn rstn_source 0 pwl(0 0 {reset_cycles*period-2n} 0 {reset_cycles*period-2n+edge} {vdd})
Rrstn rstn_source rstn 50
Xclock vdd 0 p1 p1d p2 p2d pl rstn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lck lckb rst rstb clock_buffer

* first integrator's bias line left open
Xbias vdd 0 iota1 iota2 imdac bias

Xint2 vdd 0 v1p v1n vrefp vrefn vcm vcmi v2p v2n iota2 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb ep1 ep2 ep3 ep4
+ ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14 ep15 ep16 ep17 ep18 ep19 ep20 ep21 ep22 ep23 ep24 ep25 ep26
+ ep27 ep28 ep29 ep30 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14 epb15 epb16
+ epb17 epb18 epb19 epb20 epb21 epb22 epb23 epb24 epb25 epb26 epb27 epb28 epb29 epb30 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28
+ en29 en30 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18
+ enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 int2
Xmdac vdd 0 v2p v2n vrefp vrefn vcm vcmi resp resn imdac ph1 ph1b ph1d ph1db ph2 ph2b rst rstb ep1 ep2 ep3 ep4
+ ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14 ep15 ep16 ep17 ep18 ep19 ep20 ep21 ep22 ep23 ep24 ep25 ep26
+ ep27 ep28 ep29 ep30 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14 epb15 epb16
+ epb17 epb18 epb19 epb20 epb21 epb22 epb23 epb24 epb25 epb26 epb27 epb28 epb29 epb30 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28
+ en29 en30 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18
+ enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 mdac
Xflash vdd 0 v2p v2n vrefp vrefn lck ph1 ph1b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
+ tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 flash

* element drivers, each selection wired to its decision
Xdriver1 vdd 0 t1 tb1 ph2d ep1 epb1 en1 enb1 dac_driver
Xdriver2 vdd 0 t2 tb2 ph2d ep2 epb2 en2 enb2 dac_driver
Xdriver3 vdd 0 t3 tb3 ph2d ep3 epb3 en3 enb3 dac_driver
Xdriver4 vdd 0 t4 tb4 ph2d ep4 epb4 en4 enb4 dac_driver
Xdriver5 vdd 0 t5 tb5 ph2d ep5 epb5 en5 enb5 dac_driver
Xdriver6 vdd 0 t6 tb6 ph2d ep6 epb6 en6 enb6 dac_driver
Xdriver7 vdd 0 t7 tb7 ph2d ep7 epb7 en7 enb7 dac_driver
Xdriver8 vdd 0 t8 tb8 ph2d ep8 epb8 en8 enb8 dac_driver
Xdriver9 vdd 0 t9 tb9 ph2d ep9 epb9 en9 enb9 dac_driver
Xdriver10 vdd 0 t10 tb10 ph2d ep10 epb10 en10 enb10 dac_driver
Xdriver11 vdd 0 t11 tb11 ph2d ep11 epb11 en11 enb11 dac_driver
Xdriver12 vdd 0 t12 tb12 ph2d ep12 epb12 en12 enb12 dac_driver
Xdriver13 vdd 0 t13 tb13 ph2d ep13 epb13 en13 enb13 dac_driver
Xdriver14 vdd 0 t14 tb14 ph2d ep14 epb14 en14 enb14 dac_driver
Xdriver15 vdd 0 t15 tb15 ph2d ep15 epb15 en15 enb15 dac_driver
Xdriver16 vdd 0 t16 tb16 ph2d ep16 epb16 en16 enb16 dac_driver
Xdriver17 vdd 0 t17 tb17 ph2d ep17 epb17 en17 enb17 dac_driver
Xdriver18 vdd 0 t18 tb18 ph2d ep18 epb18 en18 enb18 dac_driver
Xdriver19 vdd 0 t19 tb19 ph2d ep19 epb19 en19 enb19 dac_driver
Xdriver20 vdd 0 t20 tb20 ph2d ep20 epb20 en20 enb20 dac_driver
Xdriver21 vdd 0 t21 tb21 ph2d ep21 epb21 en21 enb21 dac_driver
Xdriver22 vdd 0 t22 tb22 ph2d ep22 epb22 en22 enb22 dac_driver
Xdriver23 vdd 0 t23 tb23 ph2d ep23 epb23 en23 enb23 dac_driver
Xdriver24 vdd 0 t24 tb24 ph2d ep24 epb24 en24 enb24 dac_driver
Xdriver25 vdd 0 t25 tb25 ph2d ep25 epb25 en25 enb25 dac_driver
Xdriver26 vdd 0 t26 tb26 ph2d ep26 epb26 en26 enb26 dac_driver
Xdriver27 vdd 0 t27 tb27 ph2d ep27 epb27 en27 enb27 dac_driver
Xdriver28 vdd 0 t28 tb28 ph2d ep28 epb28 en28 enb28 dac_driver
Xdriver29 vdd 0 t29 tb29 ph2d ep29 epb29 en29 enb29 dac_driver
Xdriver30 vdd 0 t30 tb30 ph2d ep30 epb30 en30 enb30 dac_driver

* wire loads and back-end sampling capacitors, 0.5 pF a side
Xwirep v2p 0 cparasitic c=40f
Xwiren v2n 0 cparasitic c=40f
Xloadp resp 0 cap_cmim w=18.1u l=18.1u
Xloadn resn 0 cap_cmim w=18.1u l=18.1u

* The run starts from all nodes at zero with reset held, as the loop bench does.
.options method=trap reltol=1e-3 rshunt=1e12 vntol=1e-5 abstol=1e-10 klu
.control
set num_threads=1
save v(pl) v(vcm_source)
+ v(xflash.xcomparator1.gatep) v(xflash.xcomparator1.gaten) v(xflash.xcomparator1.gaterefp) v(xflash.xcomparator1.gaterefn)
+ v(xflash.xcomparator30.gatep) v(xflash.xcomparator30.gaten) v(xflash.xcomparator30.gaterefp) v(xflash.xcomparator30.gaterefn)
tran 1n 1.75u 0 5n uic
linearize

* held inputs just before PL rises, over the last four cycles, when the common mode has settled from reset
* The signal pair's common mode is taken against that of the reference pair, which holds VCM from the
* ladder's centre through identical switches, so that the switches' own charge (about 8 mV at typ) cancels.
let worst = 0
let k = 10
while k < 14
  let index = k * 125 + 58
  let signal1 = (v(xflash.xcomparator1.gatep)[index] + v(xflash.xcomparator1.gaten)[index]) / 2
  let signal30 = (v(xflash.xcomparator30.gatep)[index] + v(xflash.xcomparator30.gaten)[index]) / 2
  let reference1 = (v(xflash.xcomparator1.gaterefp)[index] + v(xflash.xcomparator1.gaterefn)[index]) / 2
  let reference30 = (v(xflash.xcomparator30.gaterefp)[index] + v(xflash.xcomparator30.gaterefn)[index]) / 2
  let error1 = (signal1 - reference1) * 1000
  let error30 = (signal30 - reference30) * 1000
  let against_vcm = (signal1 - v(vcm_source)[index]) * 1000
  echo "cycle $&k: comparator 1 $&error1 mV, comparator 30 $&error30 mV, comparator 1 against VCM $&against_vcm mV"
  if abs(error1) gt abs(worst)
    let worst = error1
  end
  if abs(error30) gt abs(worst)
    let worst = error30
  end
  let k = k + 1
end
if length(time) gt 1749
  echo "v2_cm_mv = $&worst"
end
.endc
.end
