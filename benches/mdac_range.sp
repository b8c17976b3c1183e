Residue stage range with the code one level off on both sides
.include $ROOT/spice/mdac.sp

.param period=125n edge=0.3n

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

* clocks, complements from their own sources
vph1 ph1_source 0 pulse(0 {vdd} 0 {edge} {edge} {55n-edge} {period})
rph1 ph1_source ph1 100
vph1b ph1b_source 0 pulse({vdd} 0 0 {edge} {edge} {55n-edge} {period})
rph1b ph1b_source ph1b 100
vph1d ph1d_source 0 pulse(0 {vdd} 0 {edge} {edge} {57n-edge} {period})
rph1d ph1d_source ph1d 100
vph1db ph1db_source 0 pulse({vdd} 0 0 {edge} {edge} {57n-edge} {period})
rph1db ph1db_source ph1db 100
vph2 ph2_source 0 pulse(0 {vdd} 68n {edge} {edge} {53n-edge} {period})
rph2 ph2_source ph2 100
vph2b ph2b_source 0 pulse({vdd} 0 68n {edge} {edge} {53n-edge} {period})
rph2b ph2b_source ph2b 100
vph2d ph2d_source 0 pulse(0 {vdd} 70n {edge} {edge} {53n-edge} {period})
rph2d ph2d_source ph2d 100
vrst rst_source 0 pwl(0 {vdd} 498n {vdd} {498n+edge} 0)
rrst rst_source rst 100
vrstb rstb_source 0 pwl(0 0 498n 0 {498n+edge} {vdd})
rrstb rstb_source rstb 100

* quantizer input
* Each value is set in phase 2 of the cycle before the one that samples it.
vv2p v2p_source 0 pwl(0 0.60000 90n 0.60000 90.5n 0.60000 215n 0.60000 215.5n 0.60000 340n 0.60000 340.5n
+ 0.60000 465n 0.60000 465.5n 0.32665 590n 0.32665 590.5n 0.33835 715n 0.33835 715.5n 0.35000 840n 0.35000
+ 840.5n 0.36165 965n 0.36165 965.5n 0.37335 1090n 0.37335 1090.5n 0.57665 1215n 0.57665 1215.5n 0.58835 1340n
+ 0.58835 1340.5n 0.60000 1465n 0.60000 1465.5n 0.61165 1590n 0.61165 1590.5n 0.62335 1715n 0.62335 1715.5n
+ 0.82665 1840n 0.82665 1840.5n 0.83835 1965n 0.83835 1965.5n 0.85000 2090n 0.85000 2090.5n 0.86165 2215n
+ 0.86165 2215.5n 0.87335)
rv2p v2p_source v2p 100
vv2n v2n_source 0 pwl(0 0.60000 90n 0.60000 90.5n 0.60000 215n 0.60000 215.5n 0.60000 340n 0.60000 340.5n
+ 0.60000 465n 0.60000 465.5n 0.87335 590n 0.87335 590.5n 0.86165 715n 0.86165 715.5n 0.85000 840n 0.85000
+ 840.5n 0.83835 965n 0.83835 965.5n 0.82665 1090n 0.82665 1090.5n 0.62335 1215n 0.62335 1215.5n 0.61165 1340n
+ 0.61165 1340.5n 0.60000 1465n 0.60000 1465.5n 0.58835 1590n 0.58835 1590.5n 0.57665 1715n 0.57665 1715.5n
+ 0.37335 1840n 0.37335 1840.5n 0.36165 1965n 0.36165 1965.5n 0.35000 2090n 0.35000 2090.5n 0.33835 2215n
+ 0.33835 2215.5n 0.32665)
rv2n v2n_source v2n 100

* forced code, one level per point, changed after the sample
vs1 s1_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs1 s1_source s1 200
vsb1 sb1_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb1 sb1_source sb1 200
vs2 s2_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs2 s2_source s2 200
vsb2 sb2_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb2 sb2_source sb2 200
vs3 s3_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs3 s3_source s3 200
vsb3 sb3_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb3 sb3_source sb3 200
vs4 s4_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs4 s4_source s4 200
vsb4 sb4_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb4 sb4_source sb4 200
vs5 s5_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs5 s5_source s5 200
vsb5 sb5_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb5 sb5_source sb5 200
vs6 s6_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs6 s6_source s6 200
vsb6 sb6_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb6 sb6_source sb6 200
vs7 s7_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs7 s7_source s7 200
vsb7 sb7_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb7 sb7_source sb7 200
vs8 s8_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs8 s8_source s8 200
vsb8 sb8_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb8 sb8_source sb8 200
vs9 s9_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs9 s9_source s9 200
vsb9 sb9_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb9 sb9_source sb9 200
vs10 s10_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs10 s10_source s10 200
vsb10 sb10_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb10 sb10_source sb10 200
vs11 s11_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs11 s11_source s11 200
vsb11 sb11_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb11 sb11_source sb11 200
vs12 s12_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs12 s12_source s12 200
vsb12 sb12_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb12 sb12_source sb12 200
vs13 s13_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs13 s13_source s13 200
vsb13 sb13_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb13 sb13_source sb13 200
vs14 s14_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs14 s14_source s14 200
vsb14 sb14_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb14 sb14_source sb14 200
vs15 s15_source 0 pwl(0 {vdd} 560n {vdd} {560n+edge} 0 1185n 0 {1185n+edge} {vdd})
rs15 s15_source s15 200
vsb15 sb15_source 0 pwl(0 0 560n 0 {560n+edge} {vdd} 1185n {vdd} {1185n+edge} 0)
rsb15 sb15_source sb15 200
vs16 s16_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs16 s16_source s16 200
vsb16 sb16_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb16 sb16_source sb16 200
vs17 s17_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs17 s17_source s17 200
vsb17 sb17_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb17 sb17_source sb17 200
vs18 s18_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs18 s18_source s18 200
vsb18 sb18_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb18 sb18_source sb18 200
vs19 s19_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs19 s19_source s19 200
vsb19 sb19_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb19 sb19_source sb19 200
vs20 s20_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs20 s20_source s20 200
vsb20 sb20_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb20 sb20_source sb20 200
vs21 s21_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs21 s21_source s21 200
vsb21 sb21_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb21 sb21_source sb21 200
vs22 s22_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs22 s22_source s22 200
vsb22 sb22_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb22 sb22_source sb22 200
vs23 s23_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs23 s23_source s23 200
vsb23 sb23_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb23 sb23_source sb23 200
vs24 s24_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs24 s24_source s24 200
vsb24 sb24_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb24 sb24_source sb24 200
vs25 s25_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs25 s25_source s25 200
vsb25 sb25_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb25 sb25_source sb25 200
vs26 s26_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs26 s26_source s26 200
vsb26 sb26_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb26 sb26_source sb26 200
vs27 s27_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs27 s27_source s27 200
vsb27 sb27_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb27 sb27_source sb27 200
vs28 s28_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs28 s28_source s28 200
vsb28 sb28_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb28 sb28_source sb28 200
vs29 s29_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs29 s29_source s29 200
vsb29 sb29_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb29 sb29_source sb29 200
vs30 s30_source 0 pwl(0 0 1810n 0 {1810n+edge} {vdd})
rs30 s30_source s30 200
vsb30 sb30_source 0 pwl(0 {vdd} 1810n {vdd} {1810n+edge} 0)
rsb30 sb30_source sb30 200

* element drivers
xdrv1 vdd 0 s1 sb1 ph2d ep1 epb1 en1 enb1 dac_driver
xdrv2 vdd 0 s2 sb2 ph2d ep2 epb2 en2 enb2 dac_driver
xdrv3 vdd 0 s3 sb3 ph2d ep3 epb3 en3 enb3 dac_driver
xdrv4 vdd 0 s4 sb4 ph2d ep4 epb4 en4 enb4 dac_driver
xdrv5 vdd 0 s5 sb5 ph2d ep5 epb5 en5 enb5 dac_driver
xdrv6 vdd 0 s6 sb6 ph2d ep6 epb6 en6 enb6 dac_driver
xdrv7 vdd 0 s7 sb7 ph2d ep7 epb7 en7 enb7 dac_driver
xdrv8 vdd 0 s8 sb8 ph2d ep8 epb8 en8 enb8 dac_driver
xdrv9 vdd 0 s9 sb9 ph2d ep9 epb9 en9 enb9 dac_driver
xdrv10 vdd 0 s10 sb10 ph2d ep10 epb10 en10 enb10 dac_driver
xdrv11 vdd 0 s11 sb11 ph2d ep11 epb11 en11 enb11 dac_driver
xdrv12 vdd 0 s12 sb12 ph2d ep12 epb12 en12 enb12 dac_driver
xdrv13 vdd 0 s13 sb13 ph2d ep13 epb13 en13 enb13 dac_driver
xdrv14 vdd 0 s14 sb14 ph2d ep14 epb14 en14 enb14 dac_driver
xdrv15 vdd 0 s15 sb15 ph2d ep15 epb15 en15 enb15 dac_driver
xdrv16 vdd 0 s16 sb16 ph2d ep16 epb16 en16 enb16 dac_driver
xdrv17 vdd 0 s17 sb17 ph2d ep17 epb17 en17 enb17 dac_driver
xdrv18 vdd 0 s18 sb18 ph2d ep18 epb18 en18 enb18 dac_driver
xdrv19 vdd 0 s19 sb19 ph2d ep19 epb19 en19 enb19 dac_driver
xdrv20 vdd 0 s20 sb20 ph2d ep20 epb20 en20 enb20 dac_driver
xdrv21 vdd 0 s21 sb21 ph2d ep21 epb21 en21 enb21 dac_driver
xdrv22 vdd 0 s22 sb22 ph2d ep22 epb22 en22 enb22 dac_driver
xdrv23 vdd 0 s23 sb23 ph2d ep23 epb23 en23 enb23 dac_driver
xdrv24 vdd 0 s24 sb24 ph2d ep24 epb24 en24 enb24 dac_driver
xdrv25 vdd 0 s25 sb25 ph2d ep25 epb25 en25 enb25 dac_driver
xdrv26 vdd 0 s26 sb26 ph2d ep26 epb26 en26 enb26 dac_driver
xdrv27 vdd 0 s27 sb27 ph2d ep27 epb27 en27 enb27 dac_driver
xdrv28 vdd 0 s28 sb28 ph2d ep28 epb28 en28 enb28 dac_driver
xdrv29 vdd 0 s29 sb29 ph2d ep29 epb29 en29 enb29 dac_driver
xdrv30 vdd 0 s30 sb30 ph2d ep30 epb30 en30 enb30 dac_driver

* bias and residue stage
xbias vdd 0 iota1 iota2 imdac bias
xmdac vdd 0 v2p v2n vrefp vrefn vcm vcmi resp resn imdac ph1 ph1b ph1d ph1db ph2 ph2b rst rstb ep1 ep2 ep3 ep4
+ ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14 ep15 ep16 ep17 ep18 ep19 ep20 ep21 ep22 ep23 ep24 ep25 ep26
+ ep27 ep28 ep29 ep30 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14 epb15 epb16
+ epb17 epb18 epb19 epb20 epb21 epb22 epb23 epb24 epb25 epb26 epb27 epb28 epb29 epb30 en1 en2 en3 en4 en5 en6
+ en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28
+ en29 en30 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18
+ enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 mdac

* back end, 0.5 pF a side
xbackp resp 0 cap_cmim w=18.2u l=18.2u
xbackn resn 0 cap_cmim w=18.2u l=18.2u

* The run starts from all nodes at zero with reset held for four cycles, because the operating point with
* every switch open does not converge and ngspice would silently replace it with a transient one.
.options method=gear reltol=1e-4 klu
.tran 2n 2375n uic

.control
set num_threads=1
save v(v2p) v(v2n) v(resp) v(resn)
run
let v2 = v(v2p) - v(v2n)
let residue = v(resp) - v(resn)

* V2 at the fall of P1, the residue at the fall of P2
let sum = 0
meas tran sample0 find v2 at=555n
meas tran residue0 find residue at=621n
let sum = sum + (residue0 / 8 + -0.500000 - sample0)^2
meas tran sample1 find v2 at=680n
meas tran residue1 find residue at=746n
let sum = sum + (residue1 / 8 + -0.500000 - sample1)^2
meas tran sample2 find v2 at=805n
meas tran residue2 find residue at=871n
let sum = sum + (residue2 / 8 + -0.500000 - sample2)^2
meas tran sample3 find v2 at=930n
meas tran residue3 find residue at=996n
let sum = sum + (residue3 / 8 + -0.500000 - sample3)^2
meas tran sample4 find v2 at=1055n
meas tran residue4 find residue at=1121n
let sum = sum + (residue4 / 8 + -0.500000 - sample4)^2
meas tran sample5 find v2 at=1180n
meas tran residue5 find residue at=1246n
let sum = sum + (residue5 / 8 + 0.000000 - sample5)^2
meas tran sample6 find v2 at=1305n
meas tran residue6 find residue at=1371n
let sum = sum + (residue6 / 8 + 0.000000 - sample6)^2
meas tran sample7 find v2 at=1430n
meas tran residue7 find residue at=1496n
let sum = sum + (residue7 / 8 + 0.000000 - sample7)^2
meas tran sample8 find v2 at=1555n
meas tran residue8 find residue at=1621n
let sum = sum + (residue8 / 8 + 0.000000 - sample8)^2
meas tran sample9 find v2 at=1680n
meas tran residue9 find residue at=1746n
let sum = sum + (residue9 / 8 + 0.000000 - sample9)^2
meas tran sample10 find v2 at=1805n
meas tran residue10 find residue at=1871n
let sum = sum + (residue10 / 8 + 0.500000 - sample10)^2
meas tran sample11 find v2 at=1930n
meas tran residue11 find residue at=1996n
let sum = sum + (residue11 / 8 + 0.500000 - sample11)^2
meas tran sample12 find v2 at=2055n
meas tran residue12 find residue at=2121n
let sum = sum + (residue12 / 8 + 0.500000 - sample12)^2
meas tran sample13 find v2 at=2180n
meas tran residue13 find residue at=2246n
let sum = sum + (residue13 / 8 + 0.500000 - sample13)^2
meas tran sample14 find v2 at=2305n
meas tran residue14 find residue at=2371n
let sum = sum + (residue14 / 8 + 0.500000 - sample14)^2

let error_mv = 1000 * sqrt(sum / 15)
echo "error_mv = $&error_mv"
.endc

.end
