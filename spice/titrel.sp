.include titrel_core.sp

* rotation logic timing of the routed logic at the flow's slow corner with the 5% derate
* P2 to SB 1.71 ns and to S 1.63 ns through the latch, the fall of P2 to CODE 1.48 ns, slowest output edge 0.11 ns.
* T to SB through the open latch took 2.41 ns before the latch's window was cut to P2; it only bears on a decision
* later than the rise of P2.
.param selection_delay=2.41n phase_delay=1.71n logic_edge=0.11n

.subckt titrel VDD VSS INP INN VREFP VREFN VCM VCMI P1 P1D P2 P2D PL RSTN TRIM3 TRIM2 TRIM1 TRIM0 RESP RESN T1
+ T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ CODE4 CODE3 CODE2 CODE1 CODE0

* analog blocks
Xcore VDD VSS INP INN VREFP VREFN VCM VCMI P1 P1D P2 P2D PL RSTN TRIM3 TRIM2 TRIM1 TRIM0 RESP RESN T1 T2 T3 T4
+ T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 TB1 TB2
+ TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25
+ TB26 TB27 TB28 TB29 TB30 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23
+ S24 S25 S26 S27 S28 S29 S30 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 SB16 SB17 SB18
+ SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 titrel_core

* rotation logic
* d_cosim gives all of its outputs one delay, so each input bridge adds the rest of its path's delay. d_cosim's
* own 1 ps is shorter than any time step, so it cuts the step at each output change. With a longer delay it
* drops output changes when inputs change at two instants within one step. P2D and RSTN pass at once, so the
* latch closes at the rise of P2D.
Aphase [P2] [phase] phase_bridge
Alatch [P2D RSTN] [latch reset] latch_bridge
Adecisions [T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5
+ T4 T3 T2 T1] [decision30 decision29 decision28 decision27 decision26 decision25 decision24 decision23
+ decision22 decision21 decision20 decision19 decision18 decision17 decision16 decision15 decision14
+ decision13 decision12 decision11 decision10 decision9 decision8 decision7 decision6 decision5 decision4
+ decision3 decision2 decision1] selection_bridge
Arotation [phase latch reset decision30 decision29 decision28 decision27 decision26 decision25 decision24
+ decision23 decision22 decision21 decision20 decision19 decision18 decision17 decision16 decision15
+ decision14 decision13 decision12 decision11 decision10 decision9 decision8 decision7 decision6 decision5
+ decision4 decision3 decision2 decision1] [count4 count3 count2 count1 count0 selection30 selection29
+ selection28 selection27 selection26 selection25 selection24 selection23 selection22 selection21 selection20
+ selection19 selection18 selection17 selection16 selection15 selection14 selection13 selection12 selection11
+ selection10 selection9 selection8 selection7 selection6 selection5 selection4 selection3 selection2
+ selection1 unselected30 unselected29 unselected28 unselected27 unselected26 unselected25 unselected24
+ unselected23 unselected22 unselected21 unselected20 unselected19 unselected18 unselected17 unselected16
+ unselected15 unselected14 unselected13 unselected12 unselected11 unselected10 unselected9 unselected8
+ unselected7 unselected6 unselected5 unselected4 unselected3 unselected2 unselected1] rotation
Aselections [selection30 selection29 selection28 selection27 selection26 selection25 selection24 selection23
+ selection22 selection21 selection20 selection19 selection18 selection17 selection16 selection15 selection14
+ selection13 selection12 selection11 selection10 selection9 selection8 selection7 selection6 selection5
+ selection4 selection3 selection2 selection1 unselected30 unselected29 unselected28 unselected27 unselected26
+ unselected25 unselected24 unselected23 unselected22 unselected21 unselected20 unselected19 unselected18
+ unselected17 unselected16 unselected15 unselected14 unselected13 unselected12 unselected11 unselected10
+ unselected9 unselected8 unselected7 unselected6 unselected5 unselected4 unselected3 unselected2 unselected1]
+ [S30 S29 S28 S27 S26 S25 S24 S23 S22 S21 S20 S19 S18 S17 S16 S15 S14 S13 S12 S11 S10 S9 S8 S7 S6 S5 S4 S3 S2
+ S1 SB30 SB29 SB28 SB27 SB26 SB25 SB24 SB23 SB22 SB21 SB20 SB19 SB18 SB17 SB16 SB15 SB14 SB13 SB12 SB11 SB10
+ SB9 SB8 SB7 SB6 SB5 SB4 SB3 SB2 SB1] logic_output
Acode [count4 count3 count2 count1 count0] [CODE4 CODE3 CODE2 CODE1 CODE0] logic_output

.model selection_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={selection_delay-1e-12}
+ fall_delay={selection_delay-1e-12})
.model phase_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={phase_delay-1e-12}
+ fall_delay={phase_delay-1e-12})
.model latch_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model rotation d_cosim(simulation="$ROOT/build/logic/titrel_rotation_cosim.so" delay=1e-12)
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={logic_edge}
+ t_fall={logic_edge})
.ends titrel
