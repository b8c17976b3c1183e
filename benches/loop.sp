Titrel loop at -6 dBFS and 125 kHz
.include $ROOT/spice/titrel.sp

.param period=125n edge=0.3n reset_cycles=4
.param amplitude=0.125 frequency=125k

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

* input, -6 dBFS differential
Vinp inp_source 0 sin(0.6 {amplitude} {frequency} 0 0 30)
Rinp inp_source inp 50
Vinn inn_source 0 sin(0.6 {-amplitude} {frequency} 0 0 30)
Rinn inn_source inn 50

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

* trim word -2 (1110), int1_trim's choice at typ
* One word serves every corner, although int1_trim picks -3 at fast_hot. A word brings the first integrator alone
* to its nominal gain, while cancellation needs the product of both integrators' gains, whose word the code-record
* fit will choose.
Rtrim3 trim3 vdd 1k
Rtrim2 trim2 vdd 1k
Rtrim1 trim1 vdd 1k
Rtrim0 trim0 0 1k

Xdut vdd 0 inp inn vrefp vrefn vcm vcmi p1 p1d p2 p2d pl rstn trim3 trim2 trim1 trim0 resp resn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ code4 code3 code2 code1 code0 titrel

* back-end sampling capacitors, 0.5 pF a side
Xloadp resp 0 cap_cmim w=18.1u l=18.1u
Xloadn resn 0 cap_cmim w=18.1u l=18.1u

.save v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(resp) v(resn)
+ v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9) v(xdut.s10) v(xdut.s11) v(xdut.s12) v(xdut.s13) v(xdut.s14) v(xdut.s15) v(xdut.s16) v(xdut.s17) v(xdut.s18) v(xdut.s19) v(xdut.s20) v(xdut.s21) v(xdut.s22) v(xdut.s23) v(xdut.s24) v(xdut.s25) v(xdut.s26) v(xdut.s27) v(xdut.s28) v(xdut.s29) v(xdut.s30)
+ v(xdut.sb1) v(xdut.sb2) v(xdut.sb3) v(xdut.sb4) v(xdut.sb5) v(xdut.sb6) v(xdut.sb7) v(xdut.sb8) v(xdut.sb9) v(xdut.sb10) v(xdut.sb11) v(xdut.sb12) v(xdut.sb13) v(xdut.sb14) v(xdut.sb15) v(xdut.sb16) v(xdut.sb17) v(xdut.sb18) v(xdut.sb19) v(xdut.sb20) v(xdut.sb21) v(xdut.sb22) v(xdut.sb23) v(xdut.sb24) v(xdut.sb25) v(xdut.sb26) v(xdut.sb27) v(xdut.sb28) v(xdut.sb29) v(xdut.sb30)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(vdd_source) i(vdd) v(vrefp_source) i(vrefp) v(vrefn_source) i(vrefn) v(vcm_source) i(vcm) v(vcmi_source) i(vcmi)

* The run starts from all nodes at zero with reset held, like a power-up. The operating point of the whole
* circuit does not converge, and ngspice would silently replace it with a transient one.
* Keep trtol and chgtol at their defaults. With trtol at 15 or 25, or chgtol at 1e-13, the step through the
* comparators' regeneration grows to about 0.15 ns, where the Newton iteration fails and the run ends with
* 'timestep too small'.
.options method=trap reltol=1e-3 rshunt=1e12 vntol=1e-5 abstol=1e-10 klu
.control
set num_threads=1
* With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1 for the whole run, which takes far more
* time points. xtrtol keeps the default that the deck had before the logic was in the loop.
set xtrtol=7

* held gates of the outermost comparators, read for V2's common mode as they decide
save v(xdut.xcore.xflash.xcomparator1.gatep) v(xdut.xcore.xflash.xcomparator1.gaten)
save v(xdut.xcore.xflash.xcomparator1.gaterefp) v(xdut.xcore.xflash.xcomparator1.gaterefn)
save v(xdut.xcore.xflash.xcomparator30.gatep) v(xdut.xcore.xflash.xcomparator30.gaten)
save v(xdut.xcore.xflash.xcomparator30.gaterefp) v(xdut.xcore.xflash.xcomparator30.gaterefn)

tran 5n 18.5u uic
let v2p = v(xdut.xcore.v2p)
let v2n = v(xdut.xcore.v2n)
let vdd = v(vdd_source)
let ivdd = i(vdd)
let vrefp = v(vrefp_source)
let ivrefp = i(vrefp)
let vrefn = v(vrefn_source)
let ivrefn = i(vrefn)
let vcm = v(vcm_source)
let ivcm = i(vcm)
let vcmi = v(vcmi_source)
let ivcmi = i(vcmi)
let gatep1 = v(xdut.xcore.xflash.xcomparator1.gatep)
let gaten1 = v(xdut.xcore.xflash.xcomparator1.gaten)
let gaterefp1 = v(xdut.xcore.xflash.xcomparator1.gaterefp)
let gaterefn1 = v(xdut.xcore.xflash.xcomparator1.gaterefn)
let gatep30 = v(xdut.xcore.xflash.xcomparator30.gatep)
let gaten30 = v(xdut.xcore.xflash.xcomparator30.gaten)
let gaterefp30 = v(xdut.xcore.xflash.xcomparator30.gaterefp)
let gaterefn30 = v(xdut.xcore.xflash.xcomparator30.gaterefn)
foreach element 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let s$element = v(xdut.s$element)
  let sb$element = v(xdut.sb$element)
end
set wr_singlescale
set wr_vecnames
wrdata loop.txt v2p v2n resp resn s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 code0 code1 code2 code3 code4 vdd ivdd vrefp ivrefp vrefn ivrefn vcm ivcm vcmi ivcmi gatep1 gaten1 gaterefp1 gaterefn1 gatep30 gaten30 gaterefp30 gaterefn30
.endc
.end
