.subckt mdac_array VDD VSS V2P V2N VREFP VREFN VCM VCMI VGP VGN OUTP OUTN PH1 PH1B PH1D PH1DB PH2 PH2B EP1 EP2
+ EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17 EP18 EP19 EP20 EP21 EP22 EP23 EP24 EP25
+ EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8 EPB9 EPB10 EPB11 EPB12 EPB13 EPB14 EPB15
+ EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26 EPB27 EPB28 EPB29 EPB30 EN1 EN2 EN3 EN4
+ EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26
+ EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 ENB15 ENB16
+ ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30

* + side units
* 25 fF units on near-minimum switches
xcp1 sump bp1 cap_cmim w=4.03u l=4.03u
xinp1 bp1 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp1 bp1 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp1 bp1 EPB1 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp1 bp1 EN1 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp2 sump bp2 cap_cmim w=4.03u l=4.03u
xinp2 bp2 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp2 bp2 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp2 bp2 EPB2 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp2 bp2 EN2 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp3 sump bp3 cap_cmim w=4.03u l=4.03u
xinp3 bp3 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp3 bp3 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp3 bp3 EPB3 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp3 bp3 EN3 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp4 sump bp4 cap_cmim w=4.03u l=4.03u
xinp4 bp4 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp4 bp4 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp4 bp4 EPB4 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp4 bp4 EN4 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp5 sump bp5 cap_cmim w=4.03u l=4.03u
xinp5 bp5 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp5 bp5 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp5 bp5 EPB5 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp5 bp5 EN5 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp6 sump bp6 cap_cmim w=4.03u l=4.03u
xinp6 bp6 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp6 bp6 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp6 bp6 EPB6 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp6 bp6 EN6 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp7 sump bp7 cap_cmim w=4.03u l=4.03u
xinp7 bp7 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp7 bp7 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp7 bp7 EPB7 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp7 bp7 EN7 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp8 sump bp8 cap_cmim w=4.03u l=4.03u
xinp8 bp8 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp8 bp8 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp8 bp8 EPB8 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp8 bp8 EN8 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp9 sump bp9 cap_cmim w=4.03u l=4.03u
xinp9 bp9 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp9 bp9 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp9 bp9 EPB9 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp9 bp9 EN9 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp10 sump bp10 cap_cmim w=4.03u l=4.03u
xinp10 bp10 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp10 bp10 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp10 bp10 EPB10 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp10 bp10 EN10 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp11 sump bp11 cap_cmim w=4.03u l=4.03u
xinp11 bp11 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp11 bp11 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp11 bp11 EPB11 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp11 bp11 EN11 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp12 sump bp12 cap_cmim w=4.03u l=4.03u
xinp12 bp12 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp12 bp12 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp12 bp12 EPB12 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp12 bp12 EN12 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp13 sump bp13 cap_cmim w=4.03u l=4.03u
xinp13 bp13 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp13 bp13 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp13 bp13 EPB13 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp13 bp13 EN13 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp14 sump bp14 cap_cmim w=4.03u l=4.03u
xinp14 bp14 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp14 bp14 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp14 bp14 EPB14 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp14 bp14 EN14 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp15 sump bp15 cap_cmim w=4.03u l=4.03u
xinp15 bp15 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp15 bp15 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp15 bp15 EPB15 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp15 bp15 EN15 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp16 sump bp16 cap_cmim w=4.03u l=4.03u
xinp16 bp16 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp16 bp16 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp16 bp16 EPB16 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp16 bp16 EN16 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp17 sump bp17 cap_cmim w=4.03u l=4.03u
xinp17 bp17 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp17 bp17 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp17 bp17 EPB17 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp17 bp17 EN17 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp18 sump bp18 cap_cmim w=4.03u l=4.03u
xinp18 bp18 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp18 bp18 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp18 bp18 EPB18 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp18 bp18 EN18 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp19 sump bp19 cap_cmim w=4.03u l=4.03u
xinp19 bp19 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp19 bp19 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp19 bp19 EPB19 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp19 bp19 EN19 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp20 sump bp20 cap_cmim w=4.03u l=4.03u
xinp20 bp20 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp20 bp20 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp20 bp20 EPB20 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp20 bp20 EN20 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp21 sump bp21 cap_cmim w=4.03u l=4.03u
xinp21 bp21 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp21 bp21 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp21 bp21 EPB21 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp21 bp21 EN21 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp22 sump bp22 cap_cmim w=4.03u l=4.03u
xinp22 bp22 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp22 bp22 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp22 bp22 EPB22 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp22 bp22 EN22 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp23 sump bp23 cap_cmim w=4.03u l=4.03u
xinp23 bp23 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp23 bp23 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp23 bp23 EPB23 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp23 bp23 EN23 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp24 sump bp24 cap_cmim w=4.03u l=4.03u
xinp24 bp24 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp24 bp24 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp24 bp24 EPB24 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp24 bp24 EN24 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp25 sump bp25 cap_cmim w=4.03u l=4.03u
xinp25 bp25 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp25 bp25 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp25 bp25 EPB25 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp25 bp25 EN25 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp26 sump bp26 cap_cmim w=4.03u l=4.03u
xinp26 bp26 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp26 bp26 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp26 bp26 EPB26 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp26 bp26 EN26 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp27 sump bp27 cap_cmim w=4.03u l=4.03u
xinp27 bp27 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp27 bp27 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp27 bp27 EPB27 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp27 bp27 EN27 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp28 sump bp28 cap_cmim w=4.03u l=4.03u
xinp28 bp28 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp28 bp28 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp28 bp28 EPB28 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp28 bp28 EN28 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp29 sump bp29 cap_cmim w=4.03u l=4.03u
xinp29 bp29 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp29 bp29 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp29 bp29 EPB29 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp29 bp29 EN29 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcp30 sump bp30 cap_cmim w=4.03u l=4.03u
xinp30 bp30 PH1D V2P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipp30 bp30 PH1DB V2P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpp30 bp30 EPB30 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnp30 bp30 EN30 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* - side units
* 25 fF units on near-minimum switches
xcn1 sumn bn1 cap_cmim w=4.03u l=4.03u
xinn1 bn1 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn1 bn1 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn1 bn1 ENB1 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn1 bn1 EP1 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn2 sumn bn2 cap_cmim w=4.03u l=4.03u
xinn2 bn2 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn2 bn2 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn2 bn2 ENB2 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn2 bn2 EP2 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn3 sumn bn3 cap_cmim w=4.03u l=4.03u
xinn3 bn3 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn3 bn3 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn3 bn3 ENB3 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn3 bn3 EP3 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn4 sumn bn4 cap_cmim w=4.03u l=4.03u
xinn4 bn4 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn4 bn4 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn4 bn4 ENB4 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn4 bn4 EP4 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn5 sumn bn5 cap_cmim w=4.03u l=4.03u
xinn5 bn5 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn5 bn5 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn5 bn5 ENB5 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn5 bn5 EP5 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn6 sumn bn6 cap_cmim w=4.03u l=4.03u
xinn6 bn6 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn6 bn6 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn6 bn6 ENB6 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn6 bn6 EP6 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn7 sumn bn7 cap_cmim w=4.03u l=4.03u
xinn7 bn7 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn7 bn7 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn7 bn7 ENB7 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn7 bn7 EP7 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn8 sumn bn8 cap_cmim w=4.03u l=4.03u
xinn8 bn8 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn8 bn8 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn8 bn8 ENB8 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn8 bn8 EP8 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn9 sumn bn9 cap_cmim w=4.03u l=4.03u
xinn9 bn9 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn9 bn9 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn9 bn9 ENB9 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn9 bn9 EP9 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn10 sumn bn10 cap_cmim w=4.03u l=4.03u
xinn10 bn10 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn10 bn10 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn10 bn10 ENB10 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn10 bn10 EP10 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn11 sumn bn11 cap_cmim w=4.03u l=4.03u
xinn11 bn11 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn11 bn11 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn11 bn11 ENB11 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn11 bn11 EP11 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn12 sumn bn12 cap_cmim w=4.03u l=4.03u
xinn12 bn12 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn12 bn12 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn12 bn12 ENB12 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn12 bn12 EP12 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn13 sumn bn13 cap_cmim w=4.03u l=4.03u
xinn13 bn13 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn13 bn13 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn13 bn13 ENB13 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn13 bn13 EP13 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn14 sumn bn14 cap_cmim w=4.03u l=4.03u
xinn14 bn14 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn14 bn14 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn14 bn14 ENB14 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn14 bn14 EP14 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn15 sumn bn15 cap_cmim w=4.03u l=4.03u
xinn15 bn15 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn15 bn15 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn15 bn15 ENB15 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn15 bn15 EP15 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn16 sumn bn16 cap_cmim w=4.03u l=4.03u
xinn16 bn16 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn16 bn16 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn16 bn16 ENB16 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn16 bn16 EP16 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn17 sumn bn17 cap_cmim w=4.03u l=4.03u
xinn17 bn17 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn17 bn17 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn17 bn17 ENB17 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn17 bn17 EP17 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn18 sumn bn18 cap_cmim w=4.03u l=4.03u
xinn18 bn18 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn18 bn18 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn18 bn18 ENB18 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn18 bn18 EP18 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn19 sumn bn19 cap_cmim w=4.03u l=4.03u
xinn19 bn19 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn19 bn19 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn19 bn19 ENB19 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn19 bn19 EP19 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn20 sumn bn20 cap_cmim w=4.03u l=4.03u
xinn20 bn20 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn20 bn20 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn20 bn20 ENB20 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn20 bn20 EP20 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn21 sumn bn21 cap_cmim w=4.03u l=4.03u
xinn21 bn21 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn21 bn21 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn21 bn21 ENB21 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn21 bn21 EP21 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn22 sumn bn22 cap_cmim w=4.03u l=4.03u
xinn22 bn22 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn22 bn22 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn22 bn22 ENB22 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn22 bn22 EP22 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn23 sumn bn23 cap_cmim w=4.03u l=4.03u
xinn23 bn23 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn23 bn23 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn23 bn23 ENB23 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn23 bn23 EP23 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn24 sumn bn24 cap_cmim w=4.03u l=4.03u
xinn24 bn24 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn24 bn24 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn24 bn24 ENB24 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn24 bn24 EP24 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn25 sumn bn25 cap_cmim w=4.03u l=4.03u
xinn25 bn25 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn25 bn25 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn25 bn25 ENB25 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn25 bn25 EP25 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn26 sumn bn26 cap_cmim w=4.03u l=4.03u
xinn26 bn26 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn26 bn26 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn26 bn26 ENB26 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn26 bn26 EP26 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn27 sumn bn27 cap_cmim w=4.03u l=4.03u
xinn27 bn27 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn27 bn27 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn27 bn27 ENB27 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn27 bn27 EP27 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn28 sumn bn28 cap_cmim w=4.03u l=4.03u
xinn28 bn28 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn28 bn28 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn28 bn28 ENB28 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn28 bn28 EP28 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn29 sumn bn29 cap_cmim w=4.03u l=4.03u
xinn29 bn29 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn29 bn29 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn29 bn29 ENB29 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn29 bn29 EP29 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcn30 sumn bn30 cap_cmim w=4.03u l=4.03u
xinn30 bn30 PH1D V2N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipn30 bn30 PH1DB V2N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpn30 bn30 ENB30 VREFP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xrnn30 bn30 EP30 VREFN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* + side feedback, 3.61 units
xcfp1 sump fp cap_cmim w=4.03u l=4.03u
xcfp2 sump fp cap_cmim w=4.03u l=4.03u
xcfp3 sump fp cap_cmim w=4.03u l=4.03u
* The last piece is 15.2 fF instead of a 0.75-unit 18.75 fF, which centres the gain on 8 between slow_cold
* (1.3 % high) and fast_hot (1.3 % low), where the amplifier's loop gain is lowest.
xcfp4 sump fp cap_cmim w=3.13u l=3.13u
* reset on vcm in phase 1, across the amplifier in phase 2
* gates at vcm barely conduct at slow_cold, so these are four to eight times minimum
xfrpn fp PH1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xfrpp fp PH1B VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1
xfopn fp PH2 OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=1
xfopp fp PH2B OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=2
* top plates sample on vcmi, 4u charges 0.85 pF well inside phase 1
xtsp sump PH1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1

* - side feedback, 3.61 units
xcfn1 sumn fn cap_cmim w=4.03u l=4.03u
xcfn2 sumn fn cap_cmim w=4.03u l=4.03u
xcfn3 sumn fn cap_cmim w=4.03u l=4.03u
* The last piece is 15.2 fF instead of a 0.75-unit 18.75 fF, which centres the gain on 8 between slow_cold
* (1.3 % high) and fast_hot (1.3 % low), where the amplifier's loop gain is lowest.
xcfn4 sumn fn cap_cmim w=3.13u l=3.13u
* reset on vcm in phase 1, across the amplifier in phase 2
* gates at vcm barely conduct at slow_cold, so these are four to eight times minimum
xfrnn fn PH1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xfrnp fn PH1B VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1
xfonn fn PH2 OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=1
xfonp fn PH2B OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=2
* top plates sample on vcmi, 4u charges 0.85 pF well inside phase 1
xtsn sumn PH1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1

* offset storage
* The amplifier input sits behind a series capacitor. In phase 1 the output drives its own input
* through a level-shift capacitor holding vcm - vcmi, so the pair stays at vcmi while the series
* capacitor takes the offset and the summing node stays on vcmi.
* 2 pF keeps the input pair's Miller capacitance from eating the feedback factor
xazp sump VGP cap_cmim w=36.45u l=36.45u
* 1 pF level shift pulls the input common mode about a third of the way to vcmi each cycle
xlsp lspg lspo cap_cmim w=25.8u l=25.8u
* the level shift swaps 1 pF each phase, so its switches are four to eight times minimum
xlgp1 lspg PH1 VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xlgp2 lspg PH2 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xlop1n lspo PH1 OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=1
xlop1p lspo PH1B OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=2
xlop2n lspo PH2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1
xlop2p lspo PH2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2
* 2 pF keeps the input pair's Miller capacitance from eating the feedback factor
xazn sumn VGN cap_cmim w=36.45u l=36.45u
* 1 pF level shift pulls the input common mode about a third of the way to vcmi each cycle
xlsn lsng lsno cap_cmim w=25.8u l=25.8u
* the level shift swaps 1 pF each phase, so its switches are four to eight times minimum
xlgn1 lsng PH1 VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xlgn2 lsng PH2 VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xlon1n lsno PH1 OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=1
xlon1p lsno PH1B OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=2
xlon2n lsno PH2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1
xlon2p lsno PH2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2

* wire loads
* summing nodes run along the array
xwsump sump VSS cparasitic c=10f
xwsumn sumn VSS cparasitic c=10f
xwvgp VGP VSS cparasitic c=5f
xwvgn VGN VSS cparasitic c=5f
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f
xwvrefp VREFP VSS cparasitic c=10f
xwvrefn VREFN VSS cparasitic c=10f
xwph1d PH1D VSS cparasitic c=10f
xwph1db PH1DB VSS cparasitic c=10f
xwph1 PH1 VSS cparasitic c=5f
xwph2 PH2 VSS cparasitic c=5f

.ends mdac_array
