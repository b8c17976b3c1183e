Flash thresholds of comparators 30 and 1 by bisection
.include $ROOT/spice/flash.sp

.param edge=0.3n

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

* second integrator output, set by the bisection
Vv2p v2p_source 0 0.6
Rv2p v2p_source v2p 100
Vv2n v2n_source 0 0.6
Rv2n v2n_source v2n 100

* MDAC sampling capacitors, the other load on V2
Xloadp v2p 0 cap_cmim w=22.2u l=22.2u
Xloadn v2n 0 cap_cmim w=22.2u l=22.2u

* clocks
* Each decision is one cycle: P1 tracks for 30 ns, PL rises 3 ns after P1 falls and stays high for 8 ns. The
* other phases stay low and reset is off.
.param track=30n tc=41n
Vp1 p1_source 0 pulse({vdd} 0 {track} {edge} {edge} {tc-track-edge} {tc})
Rp1 p1_source p1 50
Vpl pl_source 0 pulse(0 {vdd} {track+3n} {edge} {edge} {tc-track-3n-2*edge} {tc})
Rpl pl_source pl 50
Rp1d p1d 0 50
Rp2 p2 0 50
Rp2d p2d 0 50
Rrstn rstn vdd 50
Xclock vdd 0 p1 p1d p2 p2d pl rstn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lck lckb rst rstb clock_buffer

Xflash vdd 0 v2p v2n vrefp vrefn lck ph1 ph1b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 flash

* element drivers of the two measured comparators
Xdriver1 vdd 0 t1 tb1 ph2d ep1 epb1 en1 enb1 dac_driver
Xdriver30 vdd 0 t30 tb30 ph2d ep30 epb30 en30 enb30 dac_driver

* trap with the 4 ns step cap of the tran line found the same threshold, to the last bisection step, as gear
* at reltol 1e-4 with a 0.1 ns cap, in a quarter of the CPU time
.options method=trap reltol=1e-3 klu
.control
set num_threads=1
save time v(vdd) v(pl) v(t1) v(tb1) v(t30) v(tb30)

* must match track and tc above
let track = 30n
let cycle = 41n
let ideal = 29 / 60
* nine halvings of the 160 mV range leave the threshold within 0.16 mV, against rows in whole mV
let steps = 9

* comparator 30 with V2's common mode 3 mV above VCM, then comparator 1 with it 3 mV below
* One transient a comparator, paused just after each rise of P1 to set V2 for the next decision, so that its
* step falls into the reset's busy time points.
let case = 0
while case < 2
  if case eq 0
    set out = t30
    set outb = tb30
    let common = 0.6 + 3m
    let centre = ideal
  else
    set out = t1
    set outb = tb1
    let common = 0.6 - 3m
    let centre = -ideal
  end
  let plus = common + centre / 2
  let minus = common - centre / 2
  alter vv2p dc = $&plus
  alter vv2n dc = $&minus
  let pause = cycle + 0.5n
  delete all
  stop when time = $&pause
  let stop_time = (steps + 1) * cycle
  tran 4n $&stop_time

  let low = centre - 80m
  let high = centre + 80m
  let clean = 1
  let half = v(vdd)[0] / 2

  * one decision a step, each from a reset latch
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let points = length(time)
    let opening = step * cycle + track
    let window = (time ge opening) * (time lt (step + 1) * cycle - 0.5n)
    let waiting = window * (time lt opening + 3n)
    let start_p = vecmax(v($out) * waiting)
    let start_n = vecmax(v($outb) * waiting)
    let high_p = v($out) gt half
    let high_n = v($outb) gt half
    let changes_p = abs(high_p[1,points - 1] - high_p[0,points - 2]) * window[1,points - 1]
    let changes_n = abs(high_n[1,points - 1] - high_n[0,points - 2]) * window[1,points - 1]
    let flips_p = mean(changes_p) * (points - 1)
    let flips_n = mean(changes_n) * (points - 1)
    if start_p gt 0.1 * half or start_n gt 0.1 * half or abs(flips_p + flips_n - 1) gt 0.5
      let clean = 0
      echo "decision at $&middle V not clean"
    end
    if flips_p gt 0.5
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
    let next = (low + high) / 2
    if step eq steps
      let next = (low + high) / 2 + 5m
    end
    let plus = common + next / 2
    let minus = common - next / 2
    alter vv2p dc = $&plus
    alter vv2n dc = $&minus
    let pause = (step + 1) * cycle + 0.5n
    stop when time = $&pause
    if step lt steps or case eq 0
      resume
    end
  end

  * offset against the ideal (2k - 31)/60 V in mV, printed only from inside the searched range
  let threshold = (low + high) / 2
  let offset = (threshold - centre) * 1000
  if clean eq 1 and abs(offset) lt 79.9
    if case eq 0
      echo "offset_mv = $&offset"
    else
      echo "offset_low_mv = $&offset"
    end
  end

  * decision of comparator 30 for 5 mV past its threshold, from PL to T
  if case eq 0
    let later = time ge steps * cycle + track
    let clock_edge = vecmin(time + (v(pl) le half) + 1 - later)
    let output_edge = vecmin(time + (v(t30) le half) + 1 - later)
    let decision = (output_edge - clock_edge) * 1e9
    if decision lt 4
      echo "decision_ns = $&decision"
    end
  end
  destroy all
  let case = case + 1
end
.endc

.end
