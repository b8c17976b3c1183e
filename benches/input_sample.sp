first integrator sampling a full-scale input at the band edge

.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp

.param period=125n edge=0.3n reset_cycles=4
.param amplitude=0.25 frequency=500k

* supply and references, decoupled on the board
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
cdd vdd 0 1n
vrefp vrefp_source 0 0.85
rrefp vrefp_source vrefp 2
crefp vrefp 0 100p
vrefn vrefn_source 0 0.35
rrefn vrefn_source vrefn 2
crefn vrefn 0 100p
vcm vcm_source 0 0.6
rcm vcm_source vcm 10
ccm vcm 0 100p
vcmi vcmi_source 0 0.2
rcmi vcmi_source vcmi 10
ccmi vcmi 0 100p

* input, full scale, one period in 16 cycles
vinp inp_source 0 sin(0.6 {amplitude} {frequency})
rinp inp_source inp 50
vinn inn_source 0 sin(0.6 {-amplitude} {frequency})
rinn inn_source inn 50

* clocks
vp1 p1_source 0 pulse(0 {vdd} 0 {edge} {edge} {55n-edge} {period})
rp1 p1_source p1 50
vp1d p1d_source 0 pulse(0 {vdd} 0 {edge} {edge} {57n-edge} {period})
rp1d p1d_source p1d 50
vp2 p2_source 0 pulse(0 {vdd} 68n {edge} {edge} {53n-edge} {period})
rp2 p2_source p2 50
vp2d p2d_source 0 pulse(0 {vdd} 70n {edge} {edge} {53n-edge} {period})
rp2d p2d_source p2d 50
vpl pl_source 0 pulse(0 {vdd} 58n {edge} {edge} {67n-2*edge} {period})
rpl pl_source pl 50
vrstn rstn_source 0 pwl(0 0 {reset_cycles*period-2n} 0 {reset_cycles*period-2n+edge} {vdd})
rrstn rstn_source rstn 50
xclock vdd 0 p1 p1d p2 p2d pl rstn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lck lckb rst rstb clock_buffer

* trim word -2, as in the loop
rtrim3 trim3 vdd 1k
rtrim2 trim2 vdd 1k
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k

* bias, the residue stage's output loaded like its amplifier
xbias vdd 0 iota1 iota2 imdac bias
xmdacload imdac imdac vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

* Each element follows the input as a flash would, thermometer coded and active through phase 2 like a
* driver's output, so that V1 stays within about 25 mV. Element k is selected while round(15 + 30 x) reaches k,
* x being the differential input at the fall of P1, and every sequence repeats with the input's period.
* elements 1 to 2
ve1p e1p 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0
+ 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0
+ 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n 0 1320.3n {vdd}
+ 1373n {vdd} 1373.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0
+ 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve1pb e1pb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd}
+ 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1320n {vdd} 1320.3n 0
+ 1373n 0 1373.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd}
+ 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
ve1n e1n 0 pwl(0n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n {vdd} 1623.3n 0 2000n 0)
+ r=0
ve1nb e1nb 0 pwl(0n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd}
+ 2000n {vdd}) r=0
rep1 e1p ep1 50
repb1 e1pb epb1 50
ren1 e1n en1 50
renb1 e1nb enb1 50
rep2 e1p ep2 50
repb2 e1pb epb2 50
ren2 e1n en2 50
renb2 e1nb enb2 50
* elements 3
ve3p e3p 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0
+ 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0
+ 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n 0 1320.3n {vdd}
+ 1373n {vdd} 1373.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0
+ 2000n 0) r=0
ve3pb e3pb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd}
+ 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1320n {vdd} 1320.3n 0
+ 1373n 0 1373.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd}
+ 2000n {vdd}) r=0
ve3n e3n 0 pwl(0n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0
+ 1695.3n {vdd} 1748n {vdd} 1748.3n 0 2000n 0) r=0
ve3nb e3nb 0 pwl(0n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd}
+ 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 2000n {vdd}) r=0
rep3 e3p ep3 50
repb3 e3pb epb3 50
ren3 e3n en3 50
renb3 e3nb enb3 50
* elements 4 to 6
ve4p e4p 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0
+ 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0
+ 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1820n 0 1820.3n {vdd}
+ 1873n {vdd} 1873.3n 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve4pb e4pb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd}
+ 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1820n {vdd} 1820.3n 0
+ 1873n 0 1873.3n {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
ve4n e4n 0 pwl(0n 0 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0
+ 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0 2000n 0) r=0
ve4nb e4nb 0 pwl(0n {vdd} 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd}
+ 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 2000n {vdd}) r=0
rep4 e4p ep4 50
repb4 e4pb epb4 50
ren4 e4n en4 50
renb4 e4nb enb4 50
rep5 e4p ep5 50
repb5 e4pb epb5 50
ren5 e4n en5 50
renb5 e4nb enb5 50
rep6 e4p ep6 50
repb6 e4pb epb6 50
ren6 e4n en6 50
renb6 e4nb enb6 50
* elements 7
ve7p e7p 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0
+ 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0
+ 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1945n 0 1945.3n {vdd}
+ 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve7pb e7pb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd}
+ 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1945n {vdd} 1945.3n 0
+ 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
ve7n e7n 0 pwl(0n 0 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0
+ 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd}
+ 1873.3n 0 2000n 0) r=0
ve7nb e7nb 0 pwl(0n {vdd} 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd}
+ 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0
+ 1873n 0 1873.3n {vdd} 2000n {vdd}) r=0
rep7 e7p ep7 50
repb7 e7pb epb7 50
ren7 e7n en7 50
renb7 e7nb enb7 50
* elements 8 to 12
ve8p e8p 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0
+ 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0
+ 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve8pb e8pb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd}
+ 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
ve8n e8n 0 pwl(0n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0
+ 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd}
+ 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0 2000n 0) r=0
ve8nb e8nb 0 pwl(0n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd}
+ 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0
+ 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd} 2000n {vdd}) r=0
rep8 e8p ep8 50
repb8 e8pb epb8 50
ren8 e8n en8 50
renb8 e8nb enb8 50
rep9 e8p ep9 50
repb9 e8pb epb9 50
ren9 e8n en9 50
renb9 e8nb enb9 50
rep10 e8p ep10 50
repb10 e8pb epb10 50
ren10 e8n en10 50
renb10 e8nb enb10 50
rep11 e8p ep11 50
repb11 e8pb epb11 50
ren11 e8n en11 50
renb11 e8nb enb11 50
rep12 e8p ep12 50
repb12 e8pb epb12 50
ren12 e8n en12 50
renb12 e8nb enb12 50
* elements 13 to 18
ve13p e13p 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0
+ 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0
+ 2000n 0) r=0
ve13pb e13pb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd}
+ 2000n {vdd}) r=0
ve13n e13n 0 pwl(0n 0 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n
+ 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n
+ {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0 1945n 0
+ 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve13nb e13nb 0 pwl(0n {vdd} 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd}
+ 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0
+ 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd}
+ 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
rep13 e13p ep13 50
repb13 e13pb epb13 50
ren13 e13n en13 50
renb13 e13nb enb13 50
rep14 e13p ep14 50
repb14 e13pb epb14 50
ren14 e13n en14 50
renb14 e13nb enb14 50
rep15 e13p ep15 50
repb15 e13pb epb15 50
ren15 e13n en15 50
renb15 e13nb enb15 50
rep16 e13p ep16 50
repb16 e13pb epb16 50
ren16 e13n en16 50
renb16 e13nb enb16 50
rep17 e13p ep17 50
repb17 e13pb epb17 50
ren17 e13n en17 50
renb17 e13nb enb17 50
rep18 e13p ep18 50
repb18 e13pb epb18 50
ren18 e13n en18 50
renb18 e13nb enb18 50
* elements 19 to 23
ve19p e19p 0 pwl(0n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n
+ {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0
+ 820.3n {vdd} 873n {vdd} 873.3n 0 2000n 0) r=0
ve19pb e19pb 0 pwl(0n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd} 320.3n 0 373n 0 373.3n {vdd} 445n
+ {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n {vdd} 695.3n 0 748n 0 748.3n {vdd}
+ 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 2000n {vdd}) r=0
ve19n e19n 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0 1070n 0 1070.3n
+ {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n
+ 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd}
+ 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0
+ 2000n 0) r=0
ve19nb e19nb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd} 1070n
+ {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1320n {vdd} 1320.3n 0 1373n 0
+ 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd}
+ 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n
+ {vdd} 2000n {vdd}) r=0
rep19 e19p ep19 50
repb19 e19pb epb19 50
ren19 e19n en19 50
renb19 e19nb enb19 50
rep20 e19p ep20 50
repb20 e19pb epb20 50
ren20 e19n en20 50
renb20 e19nb enb20 50
rep21 e19p ep21 50
repb21 e19pb epb21 50
ren21 e19n en21 50
renb21 e19nb enb21 50
rep22 e19p ep22 50
repb22 e19pb epb22 50
ren22 e19n en22 50
renb22 e19nb enb22 50
rep23 e19p ep23 50
repb23 e19pb epb23 50
ren23 e19n en23 50
renb23 e19nb enb23 50
* elements 24
ve24p e24p 0 pwl(0n 0 320n 0 320.3n {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n
+ {vdd} 623n {vdd} 623.3n 0 695n 0 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 2000n 0)
+ r=0
ve24pb e24pb 0 pwl(0n {vdd} 320n {vdd} 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n
+ {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd}
+ 2000n {vdd}) r=0
ve24n e24n 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 945n 0 945.3n
+ {vdd} 998n {vdd} 998.3n 0 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0
+ 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd}
+ 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0
+ 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve24nb e24nb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 945n {vdd}
+ 945.3n 0 998n 0 998.3n {vdd} 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n
+ {vdd} 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n
+ 0 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd}
+ 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
rep24 e24p ep24 50
repb24 e24pb epb24 50
ren24 e24n en24 50
renb24 e24nb enb24 50
* elements 25 to 27
ve25p e25p 0 pwl(0n 0 320n 0 320.3n {vdd} 373n {vdd} 373.3n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n
+ {vdd} 623n {vdd} 623.3n 0 695n 0 695.3n {vdd} 748n {vdd} 748.3n 0 2000n 0) r=0
ve25pb e25pb 0 pwl(0n {vdd} 320n {vdd} 320.3n 0 373n 0 373.3n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n
+ {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n {vdd} 695.3n 0 748n 0 748.3n {vdd} 2000n {vdd}) r=0
ve25n e25n 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 820n 0 820.3n
+ {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0
+ 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0 1445.3n {vdd}
+ 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0
+ 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve25nb e25nb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 820n {vdd}
+ 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd} 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd}
+ 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd} 1445n {vdd} 1445.3n 0
+ 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd}
+ 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
rep25 e25p ep25 50
repb25 e25pb epb25 50
ren25 e25n en25 50
renb25 e25nb enb25 50
rep26 e25p ep26 50
repb26 e25pb epb26 50
ren26 e25n en26 50
renb26 e25nb enb26 50
rep27 e25p ep27 50
repb27 e25pb epb27 50
ren27 e25n en27 50
renb27 e25nb enb27 50
* elements 28
ve28p e28p 0 pwl(0n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 695n 0 695.3n
+ {vdd} 748n {vdd} 748.3n 0 2000n 0) r=0
ve28pb e28pb 0 pwl(0n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 695n
+ {vdd} 695.3n 0 748n 0 748.3n {vdd} 2000n {vdd}) r=0
ve28n e28n 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0 945.3n {vdd} 998n {vdd} 998.3n 0 1070n 0
+ 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd} 1248.3n 0 1320n 0 1320.3n {vdd} 1373n {vdd}
+ 1373.3n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n
+ {vdd} 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n
+ 0 2000n 0) r=0
ve28nb e28nb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n {vdd} 945.3n 0 998n 0 998.3n {vdd} 1070n
+ {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0 1248.3n {vdd} 1320n {vdd} 1320.3n 0 1373n 0
+ 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd} 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd}
+ 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n
+ {vdd} 2000n {vdd}) r=0
rep28 e28p ep28 50
repb28 e28pb epb28 50
ren28 e28n en28 50
renb28 e28nb enb28 50
* elements 29 to 30
ve29p e29p 0 pwl(0n 0 445n 0 445.3n {vdd} 498n {vdd} 498.3n 0 570n 0 570.3n {vdd} 623n {vdd} 623.3n 0 2000n 0) r=0
ve29pb e29pb 0 pwl(0n {vdd} 445n {vdd} 445.3n 0 498n 0 498.3n {vdd} 570n {vdd} 570.3n 0 623n 0 623.3n {vdd} 2000n
+ {vdd}) r=0
ve29n e29n 0 pwl(0n 0 70n 0 70.3n {vdd} 123n {vdd} 123.3n 0 195n 0 195.3n {vdd} 248n {vdd} 248.3n 0 320n 0 320.3n
+ {vdd} 373n {vdd} 373.3n 0 695n 0 695.3n {vdd} 748n {vdd} 748.3n 0 820n 0 820.3n {vdd} 873n {vdd} 873.3n 0 945n 0
+ 945.3n {vdd} 998n {vdd} 998.3n 0 1070n 0 1070.3n {vdd} 1123n {vdd} 1123.3n 0 1195n 0 1195.3n {vdd} 1248n {vdd}
+ 1248.3n 0 1320n 0 1320.3n {vdd} 1373n {vdd} 1373.3n 0 1445n 0 1445.3n {vdd} 1498n {vdd} 1498.3n 0 1570n 0 1570.3n
+ {vdd} 1623n {vdd} 1623.3n 0 1695n 0 1695.3n {vdd} 1748n {vdd} 1748.3n 0 1820n 0 1820.3n {vdd} 1873n {vdd} 1873.3n
+ 0 1945n 0 1945.3n {vdd} 1998n {vdd} 1998.3n 0 2000n 0) r=0
ve29nb e29nb 0 pwl(0n {vdd} 70n {vdd} 70.3n 0 123n 0 123.3n {vdd} 195n {vdd} 195.3n 0 248n 0 248.3n {vdd} 320n {vdd}
+ 320.3n 0 373n 0 373.3n {vdd} 695n {vdd} 695.3n 0 748n 0 748.3n {vdd} 820n {vdd} 820.3n 0 873n 0 873.3n {vdd} 945n
+ {vdd} 945.3n 0 998n 0 998.3n {vdd} 1070n {vdd} 1070.3n 0 1123n 0 1123.3n {vdd} 1195n {vdd} 1195.3n 0 1248n 0
+ 1248.3n {vdd} 1320n {vdd} 1320.3n 0 1373n 0 1373.3n {vdd} 1445n {vdd} 1445.3n 0 1498n 0 1498.3n {vdd} 1570n {vdd}
+ 1570.3n 0 1623n 0 1623.3n {vdd} 1695n {vdd} 1695.3n 0 1748n 0 1748.3n {vdd} 1820n {vdd} 1820.3n 0 1873n 0 1873.3n
+ {vdd} 1945n {vdd} 1945.3n 0 1998n 0 1998.3n {vdd} 2000n {vdd}) r=0
rep29 e29p ep29 50
repb29 e29pb epb29 50
ren29 e29n en29 50
renb29 e29nb enb29 50
rep30 e29p ep30 50
repb30 e29pb epb30 50
ren30 e29n en30 50
renb30 e29nb enb30 50

xdut vdd 0 inp inn vrefp vrefn vcm vcmi v1p v1n vgp vgn vgn vgp iota1 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb trim3
+ trim2 trim1 trim0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14 ep15 ep16 ep17 ep18 ep19 ep20 ep21
+ ep22 ep23 ep24 ep25 ep26 ep27 ep28 ep29 ep30 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13
+ epb14 epb15 epb16 epb17 epb18 epb19 epb20 epb21 epb22 epb23 epb24 epb25 epb26 epb27 epb28 epb29 epb30 en1 en2 en3
+ en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27
+ en28 en29 en30 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18
+ enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 int1

* The second integrator loads V1 with its own elements fixed at half scale. Sharing the first integrator's
* elements would integrate the input once more and drive V2 out of range.
ve2on e2on_source 0 pulse(0 {vdd} 70n {edge} {edge} {53n-edge} {period})
re2on e2on_source e2on 50
ve2onb e2onb_source 0 pulse({vdd} 0 70n {edge} {edge} {53n-edge} {period})
re2onb e2onb_source e2onb 50
xload vdd 0 v1p v1n vrefp vrefn vcm vcmi v2p v2n iota2 ph1 ph1b ph1d ph1db ph2 ph2b rst rstb e2on e2on e2on e2on
+ e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 e2onb e2onb e2onb e2onb e2onb
+ e2onb e2onb e2onb e2onb e2onb e2onb e2onb e2onb e2onb e2onb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on e2on
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd e2onb e2onb e2onb e2onb e2onb e2onb e2onb e2onb e2onb
+ e2onb e2onb e2onb e2onb e2onb e2onb int2

* The run starts from all nodes at zero with reset held, like a power-up, because a failed operating point
* would silently become a transient one.
* reltol is 3e-4 because at 1e-3 the boosted gate overshot VSS by 3 mV in the long step after its fall, which
* read as stress above the supply.
.options method=gear reltol=3e-4 vntol=1e-6 abstol=1e-12 rshunt=1e12 klu
.control
set num_threads=1
save v(vdd_source) v(vdd) v(ph1) v(ph1d) v(ph1db) v(ph2) v(ph2d) v(lck) v(inp) v(inn) v(inp_source) v(inn_source)
save v(xdut.xarray.bp1) v(xdut.xarray.bn1) v(xdut.bootp) v(xdut.bootn)
save v(xdut.xbootp.top) v(xdut.xbootp.bottom) v(xdut.xbootp.gateoff) v(xdut.xbootp.turnon) v(xdut.xbootp.onmid)
save v(xdut.xbootn.top) v(xdut.xbootn.bottom) v(xdut.xbootn.gateoff) v(xdut.xbootn.turnon) v(xdut.xbootn.onmid)
tran 0.2n 2.75u 0 1n uic

let supply = v(vdd_source)
let clk_ph1 = v(ph1)
let clk_ph1d = v(ph1d)
let clk_ph2 = v(ph2)
let clk_ph2d = v(ph2d)
let clk_lck = v(lck)
let inp = v(inp)
let inn = v(inn)
let inp_source = v(inp_source)
let inn_source = v(inn_source)
let bp1 = v(xdut.xarray.bp1)
let bn1 = v(xdut.xarray.bn1)
* each bootstrap's nodes under the leaf's own names, for the stress measure
let p_vdd = v(vdd)
let p_vin = v(inp)
let p_clk = v(ph1d)
let p_clkb = v(ph1db)
let p_gate = v(xdut.bootp)
let p_top = v(xdut.xbootp.top)
let p_bottom = v(xdut.xbootp.bottom)
let p_gateoff = v(xdut.xbootp.gateoff)
let p_turnon = v(xdut.xbootp.turnon)
let p_onmid = v(xdut.xbootp.onmid)
let n_vdd = v(vdd)
let n_vin = v(inn)
let n_clk = v(ph1d)
let n_clkb = v(ph1db)
let n_gate = v(xdut.bootn)
let n_top = v(xdut.xbootn.top)
let n_bottom = v(xdut.xbootn.bottom)
let n_gateoff = v(xdut.xbootn.gateoff)
let n_turnon = v(xdut.xbootn.turnon)
let n_onmid = v(xdut.xbootn.onmid)
set wr_singlescale
set wr_vecnames
wrdata input_sample.txt supply clk_ph1 clk_ph1d clk_ph2 clk_ph2d clk_lck inp inn inp_source inn_source bp1 bn1 p_vdd p_vin p_clk p_clkb p_gate p_top p_bottom p_gateoff p_turnon p_onmid n_vdd n_vin n_clk n_clkb n_gate n_top n_bottom n_gateoff n_turnon n_onmid
.endc
.end
