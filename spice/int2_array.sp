.subckt int2_array VDD VSS V1P V1N VREFP VREFN VCM VCMI VGP VGN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B RST
+ RSTB EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19 EP20 EP21 EP22
+ EP23 EP24 EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12 EPB13
+ EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26 EPB27 EPB28 EPB29 EPB30 EN1
+ EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24
+ EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14
+ ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30

* + side units
* 110 fF units, 1.47 times the first integrator's, lower the kT/C and amplifier noise that this
* integrator samples. The reference switches settle a unit with a time constant of about 0.6 ns by hand.
* The input gates are 2/4 um because minimum ones near mid-rail at slow_cold left the bottom plates 2.4 mV
* short of V1 at the end of phase 1.
xcp1 topp bp1 cap_cmim w=8.5u l=8.5u
xinp1 bp1 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp1 bp1 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp1 bp1 EPB1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp1 bp1 EN1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp2 topp bp2 cap_cmim w=8.5u l=8.5u
xinp2 bp2 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp2 bp2 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp2 bp2 EPB2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp2 bp2 EN2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp3 topp bp3 cap_cmim w=8.5u l=8.5u
xinp3 bp3 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp3 bp3 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp3 bp3 EPB3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp3 bp3 EN3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp4 topp bp4 cap_cmim w=8.5u l=8.5u
xinp4 bp4 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp4 bp4 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp4 bp4 EPB4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp4 bp4 EN4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp5 topp bp5 cap_cmim w=8.5u l=8.5u
xinp5 bp5 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp5 bp5 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp5 bp5 EPB5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp5 bp5 EN5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp6 topp bp6 cap_cmim w=8.5u l=8.5u
xinp6 bp6 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp6 bp6 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp6 bp6 EPB6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp6 bp6 EN6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp7 topp bp7 cap_cmim w=8.5u l=8.5u
xinp7 bp7 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp7 bp7 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp7 bp7 EPB7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp7 bp7 EN7 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp8 topp bp8 cap_cmim w=8.5u l=8.5u
xinp8 bp8 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp8 bp8 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp8 bp8 EPB8 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp8 bp8 EN8 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp9 topp bp9 cap_cmim w=8.5u l=8.5u
xinp9 bp9 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp9 bp9 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp9 bp9 EPB9 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp9 bp9 EN9 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp10 topp bp10 cap_cmim w=8.5u l=8.5u
xinp10 bp10 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp10 bp10 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp10 bp10 EPB10 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp10 bp10 EN10 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp11 topp bp11 cap_cmim w=8.5u l=8.5u
xinp11 bp11 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp11 bp11 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp11 bp11 EPB11 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp11 bp11 EN11 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp12 topp bp12 cap_cmim w=8.5u l=8.5u
xinp12 bp12 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp12 bp12 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp12 bp12 EPB12 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp12 bp12 EN12 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp13 topp bp13 cap_cmim w=8.5u l=8.5u
xinp13 bp13 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp13 bp13 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp13 bp13 EPB13 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp13 bp13 EN13 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp14 topp bp14 cap_cmim w=8.5u l=8.5u
xinp14 bp14 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp14 bp14 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp14 bp14 EPB14 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp14 bp14 EN14 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp15 topp bp15 cap_cmim w=8.5u l=8.5u
xinp15 bp15 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp15 bp15 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp15 bp15 EPB15 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp15 bp15 EN15 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp16 topp bp16 cap_cmim w=8.5u l=8.5u
xinp16 bp16 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp16 bp16 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp16 bp16 EPB16 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp16 bp16 EN16 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp17 topp bp17 cap_cmim w=8.5u l=8.5u
xinp17 bp17 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp17 bp17 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp17 bp17 EPB17 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp17 bp17 EN17 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp18 topp bp18 cap_cmim w=8.5u l=8.5u
xinp18 bp18 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp18 bp18 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp18 bp18 EPB18 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp18 bp18 EN18 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp19 topp bp19 cap_cmim w=8.5u l=8.5u
xinp19 bp19 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp19 bp19 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp19 bp19 EPB19 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp19 bp19 EN19 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp20 topp bp20 cap_cmim w=8.5u l=8.5u
xinp20 bp20 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp20 bp20 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp20 bp20 EPB20 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp20 bp20 EN20 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp21 topp bp21 cap_cmim w=8.5u l=8.5u
xinp21 bp21 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp21 bp21 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp21 bp21 EPB21 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp21 bp21 EN21 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp22 topp bp22 cap_cmim w=8.5u l=8.5u
xinp22 bp22 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp22 bp22 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp22 bp22 EPB22 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp22 bp22 EN22 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp23 topp bp23 cap_cmim w=8.5u l=8.5u
xinp23 bp23 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp23 bp23 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp23 bp23 EPB23 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp23 bp23 EN23 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp24 topp bp24 cap_cmim w=8.5u l=8.5u
xinp24 bp24 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp24 bp24 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp24 bp24 EPB24 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp24 bp24 EN24 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp25 topp bp25 cap_cmim w=8.5u l=8.5u
xinp25 bp25 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp25 bp25 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp25 bp25 EPB25 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp25 bp25 EN25 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp26 topp bp26 cap_cmim w=8.5u l=8.5u
xinp26 bp26 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp26 bp26 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp26 bp26 EPB26 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp26 bp26 EN26 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp27 topp bp27 cap_cmim w=8.5u l=8.5u
xinp27 bp27 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp27 bp27 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp27 bp27 EPB27 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp27 bp27 EN27 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp28 topp bp28 cap_cmim w=8.5u l=8.5u
xinp28 bp28 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp28 bp28 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp28 bp28 EPB28 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp28 bp28 EN28 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp29 topp bp29 cap_cmim w=8.5u l=8.5u
xinp29 bp29 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp29 bp29 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp29 bp29 EPB29 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp29 bp29 EN29 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp30 topp bp30 cap_cmim w=8.5u l=8.5u
xinp30 bp30 PH1D V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipp30 bp30 PH1DB V1P VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpp30 bp30 EPB30 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnp30 bp30 EN30 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* - side units
* 110 fF units, 1.47 times the first integrator's, lower the kT/C and amplifier noise that this
* integrator samples. The reference switches settle a unit with a time constant of about 0.6 ns by hand.
* The input gates are 2/4 um because minimum ones near mid-rail at slow_cold left the bottom plates 2.4 mV
* short of V1 at the end of phase 1.
xcn1 topn bn1 cap_cmim w=8.5u l=8.5u
xinn1 bn1 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn1 bn1 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn1 bn1 ENB1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn1 bn1 EP1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn2 topn bn2 cap_cmim w=8.5u l=8.5u
xinn2 bn2 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn2 bn2 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn2 bn2 ENB2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn2 bn2 EP2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn3 topn bn3 cap_cmim w=8.5u l=8.5u
xinn3 bn3 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn3 bn3 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn3 bn3 ENB3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn3 bn3 EP3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn4 topn bn4 cap_cmim w=8.5u l=8.5u
xinn4 bn4 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn4 bn4 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn4 bn4 ENB4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn4 bn4 EP4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn5 topn bn5 cap_cmim w=8.5u l=8.5u
xinn5 bn5 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn5 bn5 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn5 bn5 ENB5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn5 bn5 EP5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn6 topn bn6 cap_cmim w=8.5u l=8.5u
xinn6 bn6 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn6 bn6 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn6 bn6 ENB6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn6 bn6 EP6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn7 topn bn7 cap_cmim w=8.5u l=8.5u
xinn7 bn7 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn7 bn7 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn7 bn7 ENB7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn7 bn7 EP7 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn8 topn bn8 cap_cmim w=8.5u l=8.5u
xinn8 bn8 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn8 bn8 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn8 bn8 ENB8 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn8 bn8 EP8 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn9 topn bn9 cap_cmim w=8.5u l=8.5u
xinn9 bn9 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn9 bn9 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn9 bn9 ENB9 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn9 bn9 EP9 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn10 topn bn10 cap_cmim w=8.5u l=8.5u
xinn10 bn10 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn10 bn10 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn10 bn10 ENB10 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn10 bn10 EP10 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn11 topn bn11 cap_cmim w=8.5u l=8.5u
xinn11 bn11 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn11 bn11 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn11 bn11 ENB11 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn11 bn11 EP11 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn12 topn bn12 cap_cmim w=8.5u l=8.5u
xinn12 bn12 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn12 bn12 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn12 bn12 ENB12 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn12 bn12 EP12 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn13 topn bn13 cap_cmim w=8.5u l=8.5u
xinn13 bn13 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn13 bn13 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn13 bn13 ENB13 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn13 bn13 EP13 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn14 topn bn14 cap_cmim w=8.5u l=8.5u
xinn14 bn14 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn14 bn14 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn14 bn14 ENB14 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn14 bn14 EP14 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn15 topn bn15 cap_cmim w=8.5u l=8.5u
xinn15 bn15 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn15 bn15 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn15 bn15 ENB15 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn15 bn15 EP15 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn16 topn bn16 cap_cmim w=8.5u l=8.5u
xinn16 bn16 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn16 bn16 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn16 bn16 ENB16 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn16 bn16 EP16 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn17 topn bn17 cap_cmim w=8.5u l=8.5u
xinn17 bn17 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn17 bn17 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn17 bn17 ENB17 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn17 bn17 EP17 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn18 topn bn18 cap_cmim w=8.5u l=8.5u
xinn18 bn18 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn18 bn18 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn18 bn18 ENB18 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn18 bn18 EP18 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn19 topn bn19 cap_cmim w=8.5u l=8.5u
xinn19 bn19 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn19 bn19 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn19 bn19 ENB19 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn19 bn19 EP19 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn20 topn bn20 cap_cmim w=8.5u l=8.5u
xinn20 bn20 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn20 bn20 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn20 bn20 ENB20 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn20 bn20 EP20 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn21 topn bn21 cap_cmim w=8.5u l=8.5u
xinn21 bn21 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn21 bn21 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn21 bn21 ENB21 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn21 bn21 EP21 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn22 topn bn22 cap_cmim w=8.5u l=8.5u
xinn22 bn22 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn22 bn22 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn22 bn22 ENB22 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn22 bn22 EP22 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn23 topn bn23 cap_cmim w=8.5u l=8.5u
xinn23 bn23 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn23 bn23 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn23 bn23 ENB23 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn23 bn23 EP23 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn24 topn bn24 cap_cmim w=8.5u l=8.5u
xinn24 bn24 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn24 bn24 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn24 bn24 ENB24 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn24 bn24 EP24 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn25 topn bn25 cap_cmim w=8.5u l=8.5u
xinn25 bn25 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn25 bn25 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn25 bn25 ENB25 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn25 bn25 EP25 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn26 topn bn26 cap_cmim w=8.5u l=8.5u
xinn26 bn26 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn26 bn26 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn26 bn26 ENB26 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn26 bn26 EP26 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn27 topn bn27 cap_cmim w=8.5u l=8.5u
xinn27 bn27 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn27 bn27 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn27 bn27 ENB27 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn27 bn27 EP27 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn28 topn bn28 cap_cmim w=8.5u l=8.5u
xinn28 bn28 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn28 bn28 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn28 bn28 ENB28 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn28 bn28 EP28 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn29 topn bn29 cap_cmim w=8.5u l=8.5u
xinn29 bn29 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn29 bn29 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn29 bn29 ENB29 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn29 bn29 EP29 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn30 topn bn30 cap_cmim w=8.5u l=8.5u
xinn30 bn30 PH1D V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xipn30 bn30 PH1DB V1N VDD sg13_lv_pmos w=4u l=0.13u ng=1
xrpn30 bn30 ENB30 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrnn30 bn30 EP30 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* top plates
* 10u keeps the switch pole with 3.3 pF near 700 MHz, far above the loop crossover
xtsp topp PH1 VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2
xtvp topp PH2 VGP VSS sg13_lv_nmos w=10u l=0.13u ng=2
xtsn topn PH1 VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2
xtvn topn PH2 VGN VSS sg13_lv_nmos w=10u l=0.13u ng=2

* integrating capacitors, 15 units a side
xcip1 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip2 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip3 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip4 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip5 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip6 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip7 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip8 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip9 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip10 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip11 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip12 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip13 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip14 VGP OUTP cap_cmim w=8.5u l=8.5u
xcip15 VGP OUTP cap_cmim w=8.5u l=8.5u
xcin1 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin2 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin3 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin4 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin5 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin6 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin7 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin8 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin9 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin10 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin11 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin12 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin13 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin14 VGN OUTN cap_cmim w=8.5u l=8.5u
xcin15 VGN OUTN cap_cmim w=8.5u l=8.5u

* reset
xrstg VGP RST VGN VSS sg13_lv_nmos w=1u l=0.13u ng=1
* gate of 2u/4u clears 1.65 pF within the reset
xrston OUTP RST OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrstop OUTP RSTB OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1
* Tying the virtual grounds to vcmi as well sets the common-mode charge of every integrating capacitor, which
* nothing else fixes after power-up.
xrstgp VGP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrstgn VGN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1

* wire loads
* virtual grounds and top plates run along the array
xwvgp VGP VSS cparasitic c=10f
xwvgn VGN VSS cparasitic c=10f
xwtopp topp VSS cparasitic c=20f
xwtopn topn VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f
xwvrefp VREFP VSS cparasitic c=20f
xwvrefn VREFN VSS cparasitic c=20f
xwph1d PH1D VSS cparasitic c=20f
xwph1db PH1DB VSS cparasitic c=20f
xwph1 PH1 VSS cparasitic c=10f
xwph2 PH2 VSS cparasitic c=10f

.ends int2_array
