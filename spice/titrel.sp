.include titrel_core.sp

.subckt titrel VDD VSS INP INN VREFP VREFN VCM VCMI P1 P1D P2 P2D PL RSTN TRIM3 TRIM2 TRIM1 TRIM0 RESP RESN T1 T2
+ T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ T30

* selections wired to the flash until the rotation logic sits between them
Xcore VDD VSS INP INN VREFP VREFN VCM VCMI P1 P1D P2 P2D PL RSTN TRIM3 TRIM2 TRIM1 TRIM0 RESP RESN T1 T2
+ T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29
+ T30 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21
+ TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10
+ TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+ titrel_core
.ends titrel
