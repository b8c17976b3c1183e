first integrator input tracking on a slow ramp

.include $ROOT/spice/int1.sp

.param slope=0.15e6 low=0.45 high=0.75
.param tramp={(high-low)/slope}

* supply and references
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.2

* input ramp through 50 ohm, phase 1 held on
vinp inp_source 0 pwl(0 {low} 100n {low} {100n+tramp} {high})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {high} 100n {high} {100n+tramp} {low})
rinn inn_source inn 50
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph1d ph1d_source 0 pwl(0 0 20n 0 20.3n {vdd})
rph1d ph1d_source ph1d 50
vph1db ph1db_source 0 pwl(0 {vdd} 20n {vdd} 20.3n 0)
rph1db ph1db_source ph1db 50
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

xbias vdd 0 iota1 iota2 imdac bias
xload2 iota2 iota2 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
xload3 imdac imdac vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

xdut vdd 0 inp inn vrefp vrefn vcm vcmi v1p v1n vgp vgn vgn vgp iota1 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ int1

* switched-capacitor nodes have no dc path of their own
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13 rshunt=1e12
.control
set num_threads=1
save v(inp) v(inn) v(xdut.xarray.bp1) v(xdut.xarray.bn1) v(xdut.bootp)
tran 0.5n 2.1u 0 0.5n
let slope = 0.15e6
let lagp = (v(inp) - v(xdut.xarray.bp1)) / slope
let lagn = (v(xdut.xarray.bn1) - v(inn)) / slope
meas tran lag_low_ns find lagp when v(inp)=0.475 td=150n
meas tran lag_mid_ns find lagp when v(inp)=0.6 td=150n
meas tran lag_high_ns find lagp when v(inp)=0.725 td=150n
meas tran lagn_mid_ns find lagn when v(inn)=0.6 td=150n
meas tran boost_mid find v(xdut.bootp) when v(inp)=0.6 td=150n
let lag_low = lag_low_ns * 1e9
let lag_mid = lag_mid_ns * 1e9
let lag_high = lag_high_ns * 1e9
let lagn_mid = lagn_mid_ns * 1e9
let spread = max(max(lag_low, lag_mid), lag_high) - min(min(lag_low, lag_mid), lag_high)
let worst = max(max(lag_low, lag_mid), max(lag_high, lagn_mid))
print lag_low lag_mid lag_high lagn_mid boost_mid
echo "lag_ns = $&worst"
echo "lag_spread_ns = $&spread"
.endc
.end
