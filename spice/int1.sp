.subckt int1 VDD VSS INP INN VREFP VREFN VCM VCMI V1P V1N VGP VGN AMPINP AMPINN IBIAS PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB TRIM3
+ TRIM2 TRIM1 TRIM0 EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19 EP20
+ EP21 EP22 EP23 EP24 EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11
+ EPB12 EPB13 EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26 EPB27 EPB28 EPB29
+ EPB30 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22
+ EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13
+ ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30

* input switch gates
xbootp VDD VSS INP PH1D PH1DB bootp bootstrap
xbootn VDD VSS INN PH1D PH1DB bootn bootstrap

* The amplifier's inputs are ports of their own, so a testbench can open the loop between them and the
* virtual grounds. The level above ties AMPINP to VGN and AMPINN to VGP.
xota VDD VSS AMPINP AMPINN V1P V1N IBIAS VCM PH1 PH1B PH2 PH2B RST RSTB ota1
xarray VDD VSS INP INN VREFP VREFN VCM VCMI VGP VGN V1P V1N PH1 PH1B bootp bootn PH2 PH2B RST RSTB TRIM3 TRIM2
+ TRIM1 TRIM0 EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19 EP20 EP21
+ EP22 EP23 EP24 EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12
+ EPB13 EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26 EPB27 EPB28 EPB29 EPB30
+ EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23
+ EN24 EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13
+ ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30
+ int1_array

* virtual ground balance
* The drawn array gives VGN about 50 fF more than VGP to fixed nodes (49 fF in phase 1, 52 fF with the top
* plates in phase 2), which turned 1 % of every shift of V1's common mode into a differential error. 5.7 um
* gives 49.6 fF at typ.
xbalance VGP VSS cap_cmim w=5.7u l=5.7u

.ends int1
