int1_array sampling to integrating capacitance at word 0

* supply, references and common modes
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
vcm vcm 0 0.6
vcmi vcmi 0 0.2

* inputs and outputs through their source impedance
vinp sinp 0 dc 0.6 ac 1
vinn sinn 0 dc 0.6
voutp soutp 0 dc 0.6 ac 0
voutn soutn 0 dc 0.6
rinp sinp inp 100
rinn sinn inn 100
routp soutp outp 100
routn soutn outn 100

* virtual grounds held at vcmi, the current into vgp is the figure
vvgp svgp 0 dc 0.2
vvgn svgn 0 dc 0.2
rvgp svgp vgp 100
rvgn svgn vgn 100

* every bottom plate on the input, summing node on the virtual ground, trim word 0
vhigh shigh 0 {vdd}
vlow slow 0 0
rhigh shigh high 100
rlow slow low 100
rph1 ph1 low 100
rph1b ph1b high 100
rbootp bootp high 100
rbootn bootn low 100
rph2 ph2 high 100
rph2b ph2b low 100
rrst rst low 100
rrstb rstb high 100
rtrim3 trim3 low 100
rtrim2 trim2 low 100
rtrim1 trim1 low 100
rtrim0 trim0 low 100

xarray vdd 0 inp inn vrefp vrefn vcm vcmi vgp vgn outp outn ph1 ph1b bootp bootn ph2 ph2b rst rstb trim3 trim2
+ trim1 trim0 low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low high high high high high high high
+ high high high high high high high high high high high high high high high high high high high high high high
+ high int1_array

.control
set num_threads=1
ac lin 1 10k 10k
let f = 10e3
let sampling = abs(imag(i(vvgp))) / (2 * pi * f)
set sampling = $&sampling
alter vinp ac = 0
alter voutp ac = 1
ac lin 1 10k 10k
let f = 10e3
let integrating = abs(imag(i(vvgp))) / (2 * pi * f)
let sampling = $sampling
let ratio = sampling / integrating
let sampling_ff = sampling * 1e15
let integrating_ff = integrating * 1e15
echo "ratio = $&ratio"
echo "sampling_ff = $&sampling_ff"
echo "integrating_ff = $&integrating_ff"
.endc

.end
