.subckt ota1 VDD VSS INP INN OUTP OUTN IBIAS VCM PH1 PH1B PH2 PH2B RST RSTB

* bias reference
* 10 uA at about 2.5 uA a square
xmb IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1
* holds the reference still while the cmfb capacitors recharge from it
xcb IBIAS VDD cap_cmim w=20u l=20u

* input stage
* 40x the reference for 400 uA
xmt tail IBIAS VDD VDD sg13_lv_pmos w=160u l=1u ng=20
* near weak inversion so the source stays low at 0.2 V input common mode
* The gate area of 120 um2 is set by flicker noise, which nothing in the first integrator shapes. It puts about
* 1.1 pF on the inputs, so the feedback factor in phase 2 falls to 0.57.
xm1 xa INP tail tail sg13_lv_pmos w=160u l=0.75u ng=20
xm2 xb INN tail tail sg13_lv_pmos w=160u l=0.75u ng=20
* diode for common mode only, so the first stage sits one vgs up and mirrors into the second
* 5 uA a square as the output devices, so the mirror ratio holds
xm3 xa cmn VSS VSS sg13_lv_nmos w=40u l=1u ng=5
xm4 xb cmn VSS VSS sg13_lv_nmos w=40u l=1u ng=5
* well above the first-stage output resistance
xr1 xa cmn VSS rppd w=0.5u l=385u b=0
xr2 xb cmn VSS rppd w=0.5u l=385u b=0

* output stage
* 4x the load device for 320 uA
xm5 OUTP xa VSS VSS sg13_lv_nmos w=64u l=1u ng=8
xm6 OUTN xb VSS VSS sg13_lv_nmos w=64u l=1u ng=8
* half the load is a plain 16x mirror
xm7 OUTP IBIAS VDD VDD sg13_lv_pmos w=64u l=1u ng=8
xm8 OUTN IBIAS VDD VDD sg13_lv_pmos w=64u l=1u ng=8
* the other half follows the cmfb, 16x the reference at the reference level
xm9 OUTP ctl VDD VDD sg13_lv_pmos w=64u l=1u ng=8
xm10 OUTN ctl VDD VDD sg13_lv_pmos w=64u l=1u ng=8

* compensation
* 5.8 pF narrows the band of thermal noise that the top plates sample. The pair's current rises with it, so
* the integration still settles at slow_cold.
xcc1 xa zp cap_cmim w=62u l=62u
xcc2 xb zn cap_cmim w=62u l=62u
* 520 ohm, a little over 1/gm of the output device, puts the zero left of the second pole
xrz1 zp OUTP VSS rppd w=2u l=4u b=0
xrz2 zn OUTN VSS rppd w=2u l=4u b=0

* common-mode sense
* 200 fF sense capacitors hold vcm minus the reference level against 1 pF of load gates
xca1 OUTP sense cap_cmim w=11.5u l=11.5u
xca2 OUTN sense cap_cmim w=11.5u l=11.5u
* switched capacitors equal to the sense ones
xcs1 sp1 sn1 cap_cmim w=11.5u l=11.5u
xcs2 sp2 sn2 cap_cmim w=11.5u l=11.5u

* refresh in phase 2
xs1n sp1 PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1p sp1 PH2B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs2n sp2 PH2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2p sp2 PH2B VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* pmos alone passes the reference level near 0.6 V below the supply
xs3 sn1 PH2B IBIAS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs4 sn2 PH2B IBIAS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* share in phase 1
xs5n sp1 PH1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5p sp1 PH1B OUTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs6n sp2 PH1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs6p sp2 PH1B OUTN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs7 sn1 PH1B sense VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xs8 sn2 PH1B sense VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* reset
* reset splits the sense node from the load gates and holds it at the reference level. it also diode-connects
* the controlled loads, so the shorted outputs sit one pmos gate drop below the supply instead of at a rail.
xs9 sense RST ctl VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs10 sense RSTB IBIAS VDD sg13_lv_pmos w=1u l=0.13u ng=1
* wide because its source sits only about 0.55 V above its gate at slow_cold
xs11 ctl RSTB OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=1
xs12 ctl RSTB OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1

* wire loads
* output and compensation runs
xw1 OUTP VSS cparasitic c=10f
xw2 OUTN VSS cparasitic c=10f
xw3 xa VSS cparasitic c=5f
xw4 xb VSS cparasitic c=5f
xw5 ctl VDD cparasitic c=5f

.ends ota1
