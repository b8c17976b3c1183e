.subckt flash VDD VSS V2P V2N VREFP VREFN LCK PH1 PH1B T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30

* thresholds
xladder VSS VREFP VREFN tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 ladder

* comparator k between taps 2k - 1 and 61 - 2k
* Each comparator holds its own four inputs from the fall of P1. No kick then reaches V2 or the taps while PL
* is high, and V2's common mode is not pulled down through phase 2.
xcomparator1 VDD VSS V2P V2N tap1 tap59 PH1 PH1B LCK T1 TB1 comparator
xcomparator2 VDD VSS V2P V2N tap3 tap57 PH1 PH1B LCK T2 TB2 comparator
xcomparator3 VDD VSS V2P V2N tap5 tap55 PH1 PH1B LCK T3 TB3 comparator
xcomparator4 VDD VSS V2P V2N tap7 tap53 PH1 PH1B LCK T4 TB4 comparator
xcomparator5 VDD VSS V2P V2N tap9 tap51 PH1 PH1B LCK T5 TB5 comparator
xcomparator6 VDD VSS V2P V2N tap11 tap49 PH1 PH1B LCK T6 TB6 comparator
xcomparator7 VDD VSS V2P V2N tap13 tap47 PH1 PH1B LCK T7 TB7 comparator
xcomparator8 VDD VSS V2P V2N tap15 tap45 PH1 PH1B LCK T8 TB8 comparator
xcomparator9 VDD VSS V2P V2N tap17 tap43 PH1 PH1B LCK T9 TB9 comparator
xcomparator10 VDD VSS V2P V2N tap19 tap41 PH1 PH1B LCK T10 TB10 comparator
xcomparator11 VDD VSS V2P V2N tap21 tap39 PH1 PH1B LCK T11 TB11 comparator
xcomparator12 VDD VSS V2P V2N tap23 tap37 PH1 PH1B LCK T12 TB12 comparator
xcomparator13 VDD VSS V2P V2N tap25 tap35 PH1 PH1B LCK T13 TB13 comparator
xcomparator14 VDD VSS V2P V2N tap27 tap33 PH1 PH1B LCK T14 TB14 comparator
xcomparator15 VDD VSS V2P V2N tap29 tap31 PH1 PH1B LCK T15 TB15 comparator
xcomparator16 VDD VSS V2P V2N tap31 tap29 PH1 PH1B LCK T16 TB16 comparator
xcomparator17 VDD VSS V2P V2N tap33 tap27 PH1 PH1B LCK T17 TB17 comparator
xcomparator18 VDD VSS V2P V2N tap35 tap25 PH1 PH1B LCK T18 TB18 comparator
xcomparator19 VDD VSS V2P V2N tap37 tap23 PH1 PH1B LCK T19 TB19 comparator
xcomparator20 VDD VSS V2P V2N tap39 tap21 PH1 PH1B LCK T20 TB20 comparator
xcomparator21 VDD VSS V2P V2N tap41 tap19 PH1 PH1B LCK T21 TB21 comparator
xcomparator22 VDD VSS V2P V2N tap43 tap17 PH1 PH1B LCK T22 TB22 comparator
xcomparator23 VDD VSS V2P V2N tap45 tap15 PH1 PH1B LCK T23 TB23 comparator
xcomparator24 VDD VSS V2P V2N tap47 tap13 PH1 PH1B LCK T24 TB24 comparator
xcomparator25 VDD VSS V2P V2N tap49 tap11 PH1 PH1B LCK T25 TB25 comparator
xcomparator26 VDD VSS V2P V2N tap51 tap9 PH1 PH1B LCK T26 TB26 comparator
xcomparator27 VDD VSS V2P V2N tap53 tap7 PH1 PH1B LCK T27 TB27 comparator
xcomparator28 VDD VSS V2P V2N tap55 tap5 PH1 PH1B LCK T28 TB28 comparator
xcomparator29 VDD VSS V2P V2N tap57 tap3 PH1 PH1B LCK T29 TB29 comparator
xcomparator30 VDD VSS V2P V2N tap59 tap1 PH1 PH1B LCK T30 TB30 comparator

* V2 and clocks across the 30 comparators
xwire1 V2P VSS cparasitic c=20f
xwire2 V2N VSS cparasitic c=20f
xwire3 LCK VSS cparasitic c=20f
xwire4 PH1 VSS cparasitic c=20f
xwire5 PH1B VSS cparasitic c=20f

.ends flash
