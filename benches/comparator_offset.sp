comparator offset at the outermost flash threshold

.param vdiff=0.48333
.param common={0.6 + 3m}

vsupply vdd 0 {vdd}

* references and ladder
vrefp refp_source 0 0.85
vrefn refn_source 0 0.35
rrefp refp_source vrefp 2
rrefn refn_source vrefn 2
xladder 0 vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 ladder

* second integrator output
vinp inp_source 0 {common + vdiff/2}
vinn inn_source 0 {common - vdiff/2}
rinp inp_source v2p 100
rinn inn_source v2n 100

* latch clock
vclock clock_source 0 pulse(0 {vdd} 2n 0.3n 0.3n 20n 40n)
rclock clock_source clk 100

xcomparator vdd 0 v2p v2n tap59 tap1 clk outp outn comparator

* decision inputs of the element driver
xloadp loadp outp vdd 0 sg13g2_inv_1
xloadn loadn outn vdd 0 sg13g2_inv_1
xwirep outp 0 cparasitic c=5f
xwiren outn 0 cparasitic c=5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save time v(vdd) v(clk) v(outp) v(outn)

* bisection over 12 decisions, each from reset
set low = 0.40333
set high = 0.56333
set clean = 1
let step = 0
while step < 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  tran 5p 12n 0 20p
  let half = v(vdd)[0] / 2
  let points = length(time)
  let before = time lt 1.9n
  let start_p = vecmax(v(outp) * before)
  let start_n = vecmax(v(outn) * before)
  let high_p = v(outp) gt half
  let high_n = v(outn) gt half
  let flips_p = mean(abs(high_p[1,points - 1] - high_p[0,points - 2])) * (points - 1)
  let flips_n = mean(abs(high_n[1,points - 1] - high_n[0,points - 2])) * (points - 1)
  if start_p > 0.1 * half or start_n > 0.1 * half or flips_p + flips_n ne 1
    set clean = 0
    echo "decision at $middle V not clean"
  end
  if flips_p eq 1
    set high = $middle
  else
    set low = $middle
  end
  destroy all
  let step = step + 1
end

* offset against the ideal (2*30 - 31)/60 V
let threshold = ($low + $high) / 2
let offset = (threshold - 29 / 60) * 1000
let margin = 0.0799 - abs(threshold - 29 / 60)
if $clean eq 1 and margin > 0
  echo "offset_mv = $&offset"
end

* decision time for 5 mV past the threshold
let overdriven = threshold + 5m
set overdriven = "$&overdriven"
alterparam vdiff = $overdriven
reset
tran 5p 12n 0 20p
let half = v(vdd)[0] / 2
let clock_edge = vecmin(time + (v(clk) le half))
let output_edge = vecmin(time + (v(outp) le half))
let decision = (output_edge - clock_edge) * 1e9
if $clean eq 1 and decision < 10
  echo "decision_ns = $&decision"
end
.endc

.end
