.include int1.sp
.include int2.sp
.include mdac.sp
.include flash.sp

.subckt titrel_core VDD VSS INP INN VREFP VREFN VCM VCMI P1 P1D P2 P2D PL RSTN TRIM3 TRIM2 TRIM1 TRIM0 RESP RESN T1 T2
+ T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ T30 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21
+ TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16
+ S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10
+ SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30

* bias and clocks
Xbias VDD VSS IOTA1 IOTA2 IMDAC bias
Xclock VDD VSS P1 P1D P2 P2D PL RSTN PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB LCK LCKB RST RSTB clock_buffer

* integrators and residue stage
Xint1 VDD VSS INP INN VREFP VREFN VCM VCMI V1P V1N VG1P VG1N VG1N VG1P IOTA1 PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB TRIM3 TRIM2
+ TRIM1 TRIM0 EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19
+ EP20 EP21 EP22 EP23 EP24 EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9
+ EPB10 EPB11 EPB12 EPB13 EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25
+ EPB26 EPB27 EPB28 EPB29 EPB30 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16
+ EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6
+ ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23
+ ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30 int1
Xint2 VDD VSS V1P V1N VREFP VREFN VCM VCMI V2P V2N IOTA2 PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB EP1 EP2 EP3
+ EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19 EP20 EP21 EP22 EP23 EP24
+ EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12 EPB13
+ EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26 EPB27 EPB28 EPB29
+ EPB30 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20
+ EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10
+ ENB11 ENB12 ENB13 ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26
+ ENB27 ENB28 ENB29 ENB30 int2
Xmdac VDD VSS V2P V2N VREFP VREFN VCM VCMI RESP RESN IMDAC PH1 PH1B PH1D PH1DB PH2 PH2B RST RSTB EP1 EP2
+ EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19 EP20 EP21 EP22 EP23
+ EP24 EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12
+ EPB13 EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26 EPB27 EPB28
+ EPB29 EPB30 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19
+ EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9
+ ENB10 ENB11 ENB12 ENB13 ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25
+ ENB26 ENB27 ENB28 ENB29 ENB30 mdac

* flash
Xflash VDD VSS V2P V2N VREFP VREFN LCK PH1 PH1B T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13
+ TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 flash

* element drivers
Xdrv1 VDD VSS S1 SB1 PH2D EP1 EPB1 EN1 ENB1 dac_driver
Xdrv2 VDD VSS S2 SB2 PH2D EP2 EPB2 EN2 ENB2 dac_driver
Xdrv3 VDD VSS S3 SB3 PH2D EP3 EPB3 EN3 ENB3 dac_driver
Xdrv4 VDD VSS S4 SB4 PH2D EP4 EPB4 EN4 ENB4 dac_driver
Xdrv5 VDD VSS S5 SB5 PH2D EP5 EPB5 EN5 ENB5 dac_driver
Xdrv6 VDD VSS S6 SB6 PH2D EP6 EPB6 EN6 ENB6 dac_driver
Xdrv7 VDD VSS S7 SB7 PH2D EP7 EPB7 EN7 ENB7 dac_driver
Xdrv8 VDD VSS S8 SB8 PH2D EP8 EPB8 EN8 ENB8 dac_driver
Xdrv9 VDD VSS S9 SB9 PH2D EP9 EPB9 EN9 ENB9 dac_driver
Xdrv10 VDD VSS S10 SB10 PH2D EP10 EPB10 EN10 ENB10 dac_driver
Xdrv11 VDD VSS S11 SB11 PH2D EP11 EPB11 EN11 ENB11 dac_driver
Xdrv12 VDD VSS S12 SB12 PH2D EP12 EPB12 EN12 ENB12 dac_driver
Xdrv13 VDD VSS S13 SB13 PH2D EP13 EPB13 EN13 ENB13 dac_driver
Xdrv14 VDD VSS S14 SB14 PH2D EP14 EPB14 EN14 ENB14 dac_driver
Xdrv15 VDD VSS S15 SB15 PH2D EP15 EPB15 EN15 ENB15 dac_driver
Xdrv16 VDD VSS S16 SB16 PH2D EP16 EPB16 EN16 ENB16 dac_driver
Xdrv17 VDD VSS S17 SB17 PH2D EP17 EPB17 EN17 ENB17 dac_driver
Xdrv18 VDD VSS S18 SB18 PH2D EP18 EPB18 EN18 ENB18 dac_driver
Xdrv19 VDD VSS S19 SB19 PH2D EP19 EPB19 EN19 ENB19 dac_driver
Xdrv20 VDD VSS S20 SB20 PH2D EP20 EPB20 EN20 ENB20 dac_driver
Xdrv21 VDD VSS S21 SB21 PH2D EP21 EPB21 EN21 ENB21 dac_driver
Xdrv22 VDD VSS S22 SB22 PH2D EP22 EPB22 EN22 ENB22 dac_driver
Xdrv23 VDD VSS S23 SB23 PH2D EP23 EPB23 EN23 ENB23 dac_driver
Xdrv24 VDD VSS S24 SB24 PH2D EP24 EPB24 EN24 ENB24 dac_driver
Xdrv25 VDD VSS S25 SB25 PH2D EP25 EPB25 EN25 ENB25 dac_driver
Xdrv26 VDD VSS S26 SB26 PH2D EP26 EPB26 EN26 ENB26 dac_driver
Xdrv27 VDD VSS S27 SB27 PH2D EP27 EPB27 EN27 ENB27 dac_driver
Xdrv28 VDD VSS S28 SB28 PH2D EP28 EPB28 EN28 ENB28 dac_driver
Xdrv29 VDD VSS S29 SB29 PH2D EP29 EPB29 EN29 ENB29 dac_driver
Xdrv30 VDD VSS S30 SB30 PH2D EP30 EPB30 EN30 ENB30 dac_driver

* wire loads between blocks
Xw1p V1P VSS cparasitic c=20f
Xw1n V1N VSS cparasitic c=20f
Xw2p V2P VSS cparasitic c=40f
Xw2n V2N VSS cparasitic c=40f
.ends titrel_core
