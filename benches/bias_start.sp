bias start-up on a supply ramp

.param vstart={ramp_us > 0 ? 0 : vdd}
.param tramp={ramp_us > 0 ? ramp_us*1u : 1n}
.param tstop={tramp + 20u}

vsupply vdd 0 pwl(0 {vstart} {tramp} {vdd})

xbias vdd 0 iota1 iota2 imdac bias

* amplifier bias inputs
vmeter1 vdd load1 0
vmeter2 vdd load2 0
vmeter3 vdd load3 0
xload1 iota1 iota1 load1 vdd sg13_lv_pmos w=4u l=1u ng=1
xfilter1 iota1 vdd cap_cmim w=20u l=20u
xload2 iota2 iota2 load2 vdd sg13_lv_pmos w=5u l=0.5u ng=1
xload3 imdac imdac load3 vdd sg13_lv_pmos w=5u l=0.5u ng=1

* dead state
* With no ramp the gates start dead at full supply, so only the start-up circuit can start the core.
.ic v(xbias.ng)=0 v(xbias.pg)={vstart}

.options method=gear reltol=1e-4
.tran 5n {tstop} 0 10n

.control
set num_threads=1
save v(vdd) i(vmeter1) i(vmeter2) i(vmeter3)
run
let ibias = i(vmeter1) + i(vmeter2) + i(vmeter3)
set wr_singlescale
set wr_vecnames
wrdata bias_current.txt ibias v(vdd)
let settled_ua = ibias[length(ibias) - 1] * 1e6
echo "bias_current_ua = $&settled_ua"
.endc

.end
