.subckt flash VDD VSS V2P V2N VREFP VREFN LCK PH1 PH1B T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30

* thresholds
xladder VSS VREFP VREFN tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 ladder

* V2 held for the decision
* The comparators see V2 through a switch that opens at the fall of P1, before PL rises. Their kick then stays
* on the held node and reverses when they reset, instead of pulling V2's common mode down through phase 2.
xmheldp V2P PH1 heldp VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmheldpb V2P PH1B heldp VDD sg13_lv_pmos w=8u l=0.13u ng=4
xmheldn V2N PH1 heldn VSS sg13_lv_nmos w=4u l=0.13u ng=2
xmheldnb V2N PH1B heldn VDD sg13_lv_pmos w=8u l=0.13u ng=4

* comparator k between taps 2k - 1 and 61 - 2k
xcomparator1 VDD VSS heldp heldn tap1 tap59 LCK T1 TB1 comparator
xcomparator2 VDD VSS heldp heldn tap3 tap57 LCK T2 TB2 comparator
xcomparator3 VDD VSS heldp heldn tap5 tap55 LCK T3 TB3 comparator
xcomparator4 VDD VSS heldp heldn tap7 tap53 LCK T4 TB4 comparator
xcomparator5 VDD VSS heldp heldn tap9 tap51 LCK T5 TB5 comparator
xcomparator6 VDD VSS heldp heldn tap11 tap49 LCK T6 TB6 comparator
xcomparator7 VDD VSS heldp heldn tap13 tap47 LCK T7 TB7 comparator
xcomparator8 VDD VSS heldp heldn tap15 tap45 LCK T8 TB8 comparator
xcomparator9 VDD VSS heldp heldn tap17 tap43 LCK T9 TB9 comparator
xcomparator10 VDD VSS heldp heldn tap19 tap41 LCK T10 TB10 comparator
xcomparator11 VDD VSS heldp heldn tap21 tap39 LCK T11 TB11 comparator
xcomparator12 VDD VSS heldp heldn tap23 tap37 LCK T12 TB12 comparator
xcomparator13 VDD VSS heldp heldn tap25 tap35 LCK T13 TB13 comparator
xcomparator14 VDD VSS heldp heldn tap27 tap33 LCK T14 TB14 comparator
xcomparator15 VDD VSS heldp heldn tap29 tap31 LCK T15 TB15 comparator
xcomparator16 VDD VSS heldp heldn tap31 tap29 LCK T16 TB16 comparator
xcomparator17 VDD VSS heldp heldn tap33 tap27 LCK T17 TB17 comparator
xcomparator18 VDD VSS heldp heldn tap35 tap25 LCK T18 TB18 comparator
xcomparator19 VDD VSS heldp heldn tap37 tap23 LCK T19 TB19 comparator
xcomparator20 VDD VSS heldp heldn tap39 tap21 LCK T20 TB20 comparator
xcomparator21 VDD VSS heldp heldn tap41 tap19 LCK T21 TB21 comparator
xcomparator22 VDD VSS heldp heldn tap43 tap17 LCK T22 TB22 comparator
xcomparator23 VDD VSS heldp heldn tap45 tap15 LCK T23 TB23 comparator
xcomparator24 VDD VSS heldp heldn tap47 tap13 LCK T24 TB24 comparator
xcomparator25 VDD VSS heldp heldn tap49 tap11 LCK T25 TB25 comparator
xcomparator26 VDD VSS heldp heldn tap51 tap9 LCK T26 TB26 comparator
xcomparator27 VDD VSS heldp heldn tap53 tap7 LCK T27 TB27 comparator
xcomparator28 VDD VSS heldp heldn tap55 tap5 LCK T28 TB28 comparator
xcomparator29 VDD VSS heldp heldn tap57 tap3 LCK T29 TB29 comparator
xcomparator30 VDD VSS heldp heldn tap59 tap1 LCK T30 TB30 comparator

* inputs and clock across the 30 comparators
xwire1 heldp VSS cparasitic c=20f
xwire2 heldn VSS cparasitic c=20f
xwire3 LCK VSS cparasitic c=20f

.ends flash
