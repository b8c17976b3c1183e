.subckt int1_array VDD VSS INP INN VREFP VREFN VCM VCMI VGP VGN OUTP OUTN PH1 PH1B BOOTP BOOTN PH2 PH2B RST
+ RSTB TRIM3 TRIM2 TRIM1 TRIM0 EP1 EP2 EP3 EP4 EP5 EP6 EP7 EP8 EP9 EP10 EP11 EP12 EP13 EP14 EP15 EP16 EP17
+ EP18 EP19 EP20 EP21 EP22 EP23 EP24 EP25 EP26 EP27 EP28 EP29 EP30 EPB1 EPB2 EPB3 EPB4 EPB5 EPB6 EPB7 EPB8
+ EPB9 EPB10 EPB11 EPB12 EPB13 EPB14 EPB15 EPB16 EPB17 EPB18 EPB19 EPB20 EPB21 EPB22 EPB23 EPB24 EPB25 EPB26
+ EPB27 EPB28 EPB29 EPB30 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18
+ EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9
+ ENB10 ENB11 ENB12 ENB13 ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27
+ ENB28 ENB29 ENB30

* top-plate switches
* 0.94 V of drive at slow_cold keeps the 2.24 pF bus near 300 ohm
xtp1 topp PH1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2
xtn1 topn PH1 VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2
xtp2 topp PH2 VGP VSS sg13_lv_nmos w=4u l=0.13u ng=2
xtn2 topn PH2 VGN VSS sg13_lv_nmos w=4u l=0.13u ng=2

* plus side units
* 7.0 um units of 74.6 fF, each pulled to either reference by a 1 um switch
* the input switch is one nmos whose gate is bootstrapped outside the array, because a transmission gate
* had almost no overdrive at mid-rail at slow_cold
xcp1 topp bp1 cap_cmim w=7u l=7u
xip1n bp1 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp1p bp1 EPB1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp1n bp1 EN1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp2 topp bp2 cap_cmim w=7u l=7u
xip2n bp2 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp2p bp2 EPB2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp2n bp2 EN2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp3 topp bp3 cap_cmim w=7u l=7u
xip3n bp3 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp3p bp3 EPB3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp3n bp3 EN3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp4 topp bp4 cap_cmim w=7u l=7u
xip4n bp4 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp4p bp4 EPB4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp4n bp4 EN4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp5 topp bp5 cap_cmim w=7u l=7u
xip5n bp5 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp5p bp5 EPB5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp5n bp5 EN5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp6 topp bp6 cap_cmim w=7u l=7u
xip6n bp6 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp6p bp6 EPB6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp6n bp6 EN6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp7 topp bp7 cap_cmim w=7u l=7u
xip7n bp7 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp7p bp7 EPB7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp7n bp7 EN7 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp8 topp bp8 cap_cmim w=7u l=7u
xip8n bp8 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp8p bp8 EPB8 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp8n bp8 EN8 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp9 topp bp9 cap_cmim w=7u l=7u
xip9n bp9 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp9p bp9 EPB9 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp9n bp9 EN9 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp10 topp bp10 cap_cmim w=7u l=7u
xip10n bp10 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp10p bp10 EPB10 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp10n bp10 EN10 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp11 topp bp11 cap_cmim w=7u l=7u
xip11n bp11 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp11p bp11 EPB11 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp11n bp11 EN11 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp12 topp bp12 cap_cmim w=7u l=7u
xip12n bp12 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp12p bp12 EPB12 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp12n bp12 EN12 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp13 topp bp13 cap_cmim w=7u l=7u
xip13n bp13 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp13p bp13 EPB13 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp13n bp13 EN13 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp14 topp bp14 cap_cmim w=7u l=7u
xip14n bp14 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp14p bp14 EPB14 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp14n bp14 EN14 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp15 topp bp15 cap_cmim w=7u l=7u
xip15n bp15 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp15p bp15 EPB15 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp15n bp15 EN15 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp16 topp bp16 cap_cmim w=7u l=7u
xip16n bp16 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp16p bp16 EPB16 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp16n bp16 EN16 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp17 topp bp17 cap_cmim w=7u l=7u
xip17n bp17 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp17p bp17 EPB17 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp17n bp17 EN17 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp18 topp bp18 cap_cmim w=7u l=7u
xip18n bp18 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp18p bp18 EPB18 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp18n bp18 EN18 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp19 topp bp19 cap_cmim w=7u l=7u
xip19n bp19 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp19p bp19 EPB19 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp19n bp19 EN19 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp20 topp bp20 cap_cmim w=7u l=7u
xip20n bp20 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp20p bp20 EPB20 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp20n bp20 EN20 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp21 topp bp21 cap_cmim w=7u l=7u
xip21n bp21 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp21p bp21 EPB21 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp21n bp21 EN21 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp22 topp bp22 cap_cmim w=7u l=7u
xip22n bp22 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp22p bp22 EPB22 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp22n bp22 EN22 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp23 topp bp23 cap_cmim w=7u l=7u
xip23n bp23 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp23p bp23 EPB23 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp23n bp23 EN23 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp24 topp bp24 cap_cmim w=7u l=7u
xip24n bp24 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp24p bp24 EPB24 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp24n bp24 EN24 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp25 topp bp25 cap_cmim w=7u l=7u
xip25n bp25 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp25p bp25 EPB25 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp25n bp25 EN25 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp26 topp bp26 cap_cmim w=7u l=7u
xip26n bp26 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp26p bp26 EPB26 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp26n bp26 EN26 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp27 topp bp27 cap_cmim w=7u l=7u
xip27n bp27 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp27p bp27 EPB27 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp27n bp27 EN27 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp28 topp bp28 cap_cmim w=7u l=7u
xip28n bp28 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp28p bp28 EPB28 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp28n bp28 EN28 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp29 topp bp29 cap_cmim w=7u l=7u
xip29n bp29 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp29p bp29 EPB29 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp29n bp29 EN29 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcp30 topp bp30 cap_cmim w=7u l=7u
xip30n bp30 BOOTP INP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrp30p bp30 EPB30 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrp30n bp30 EN30 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1

* minus side units
xcn1 topn bn1 cap_cmim w=7u l=7u
xin1n bn1 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn1n bn1 EP1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn1p bn1 ENB1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn2 topn bn2 cap_cmim w=7u l=7u
xin2n bn2 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn2n bn2 EP2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn2p bn2 ENB2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn3 topn bn3 cap_cmim w=7u l=7u
xin3n bn3 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn3n bn3 EP3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn3p bn3 ENB3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn4 topn bn4 cap_cmim w=7u l=7u
xin4n bn4 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn4n bn4 EP4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn4p bn4 ENB4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn5 topn bn5 cap_cmim w=7u l=7u
xin5n bn5 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn5n bn5 EP5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn5p bn5 ENB5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn6 topn bn6 cap_cmim w=7u l=7u
xin6n bn6 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn6n bn6 EP6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn6p bn6 ENB6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn7 topn bn7 cap_cmim w=7u l=7u
xin7n bn7 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn7n bn7 EP7 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn7p bn7 ENB7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn8 topn bn8 cap_cmim w=7u l=7u
xin8n bn8 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn8n bn8 EP8 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn8p bn8 ENB8 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn9 topn bn9 cap_cmim w=7u l=7u
xin9n bn9 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn9n bn9 EP9 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn9p bn9 ENB9 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn10 topn bn10 cap_cmim w=7u l=7u
xin10n bn10 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn10n bn10 EP10 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn10p bn10 ENB10 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn11 topn bn11 cap_cmim w=7u l=7u
xin11n bn11 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn11n bn11 EP11 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn11p bn11 ENB11 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn12 topn bn12 cap_cmim w=7u l=7u
xin12n bn12 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn12n bn12 EP12 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn12p bn12 ENB12 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn13 topn bn13 cap_cmim w=7u l=7u
xin13n bn13 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn13n bn13 EP13 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn13p bn13 ENB13 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn14 topn bn14 cap_cmim w=7u l=7u
xin14n bn14 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn14n bn14 EP14 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn14p bn14 ENB14 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn15 topn bn15 cap_cmim w=7u l=7u
xin15n bn15 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn15n bn15 EP15 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn15p bn15 ENB15 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn16 topn bn16 cap_cmim w=7u l=7u
xin16n bn16 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn16n bn16 EP16 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn16p bn16 ENB16 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn17 topn bn17 cap_cmim w=7u l=7u
xin17n bn17 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn17n bn17 EP17 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn17p bn17 ENB17 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn18 topn bn18 cap_cmim w=7u l=7u
xin18n bn18 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn18n bn18 EP18 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn18p bn18 ENB18 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn19 topn bn19 cap_cmim w=7u l=7u
xin19n bn19 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn19n bn19 EP19 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn19p bn19 ENB19 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn20 topn bn20 cap_cmim w=7u l=7u
xin20n bn20 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn20n bn20 EP20 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn20p bn20 ENB20 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn21 topn bn21 cap_cmim w=7u l=7u
xin21n bn21 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn21n bn21 EP21 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn21p bn21 ENB21 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn22 topn bn22 cap_cmim w=7u l=7u
xin22n bn22 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn22n bn22 EP22 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn22p bn22 ENB22 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn23 topn bn23 cap_cmim w=7u l=7u
xin23n bn23 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn23n bn23 EP23 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn23p bn23 ENB23 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn24 topn bn24 cap_cmim w=7u l=7u
xin24n bn24 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn24n bn24 EP24 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn24p bn24 ENB24 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn25 topn bn25 cap_cmim w=7u l=7u
xin25n bn25 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn25n bn25 EP25 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn25p bn25 ENB25 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn26 topn bn26 cap_cmim w=7u l=7u
xin26n bn26 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn26n bn26 EP26 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn26p bn26 ENB26 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn27 topn bn27 cap_cmim w=7u l=7u
xin27n bn27 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn27n bn27 EP27 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn27p bn27 ENB27 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn28 topn bn28 cap_cmim w=7u l=7u
xin28n bn28 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn28n bn28 EP28 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn28p bn28 ENB28 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn29 topn bn29 cap_cmim w=7u l=7u
xin29n bn29 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn29n bn29 EP29 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn29p bn29 ENB29 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcn30 topn bn30 cap_cmim w=7u l=7u
xin30n bn30 BOOTN INN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xrn30n bn30 EP30 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrn30p bn30 ENB30 VREFP VDD sg13_lv_pmos w=1u l=0.13u ng=1

* integrating capacitor, plus side
* 57 units with their top plates on the virtual ground
xcip1 VGP OUTP cap_cmim w=7u l=7u
xcip2 VGP OUTP cap_cmim w=7u l=7u
xcip3 VGP OUTP cap_cmim w=7u l=7u
xcip4 VGP OUTP cap_cmim w=7u l=7u
xcip5 VGP OUTP cap_cmim w=7u l=7u
xcip6 VGP OUTP cap_cmim w=7u l=7u
xcip7 VGP OUTP cap_cmim w=7u l=7u
xcip8 VGP OUTP cap_cmim w=7u l=7u
xcip9 VGP OUTP cap_cmim w=7u l=7u
xcip10 VGP OUTP cap_cmim w=7u l=7u
xcip11 VGP OUTP cap_cmim w=7u l=7u
xcip12 VGP OUTP cap_cmim w=7u l=7u
xcip13 VGP OUTP cap_cmim w=7u l=7u
xcip14 VGP OUTP cap_cmim w=7u l=7u
xcip15 VGP OUTP cap_cmim w=7u l=7u
xcip16 VGP OUTP cap_cmim w=7u l=7u
xcip17 VGP OUTP cap_cmim w=7u l=7u
xcip18 VGP OUTP cap_cmim w=7u l=7u
xcip19 VGP OUTP cap_cmim w=7u l=7u
xcip20 VGP OUTP cap_cmim w=7u l=7u
xcip21 VGP OUTP cap_cmim w=7u l=7u
xcip22 VGP OUTP cap_cmim w=7u l=7u
xcip23 VGP OUTP cap_cmim w=7u l=7u
xcip24 VGP OUTP cap_cmim w=7u l=7u
xcip25 VGP OUTP cap_cmim w=7u l=7u
xcip26 VGP OUTP cap_cmim w=7u l=7u
xcip27 VGP OUTP cap_cmim w=7u l=7u
xcip28 VGP OUTP cap_cmim w=7u l=7u
xcip29 VGP OUTP cap_cmim w=7u l=7u
xcip30 VGP OUTP cap_cmim w=7u l=7u
xcip31 VGP OUTP cap_cmim w=7u l=7u
xcip32 VGP OUTP cap_cmim w=7u l=7u
xcip33 VGP OUTP cap_cmim w=7u l=7u
xcip34 VGP OUTP cap_cmim w=7u l=7u
xcip35 VGP OUTP cap_cmim w=7u l=7u
xcip36 VGP OUTP cap_cmim w=7u l=7u
xcip37 VGP OUTP cap_cmim w=7u l=7u
xcip38 VGP OUTP cap_cmim w=7u l=7u
xcip39 VGP OUTP cap_cmim w=7u l=7u
xcip40 VGP OUTP cap_cmim w=7u l=7u
xcip41 VGP OUTP cap_cmim w=7u l=7u
xcip42 VGP OUTP cap_cmim w=7u l=7u
xcip43 VGP OUTP cap_cmim w=7u l=7u
xcip44 VGP OUTP cap_cmim w=7u l=7u
xcip45 VGP OUTP cap_cmim w=7u l=7u
xcip46 VGP OUTP cap_cmim w=7u l=7u
xcip47 VGP OUTP cap_cmim w=7u l=7u
xcip48 VGP OUTP cap_cmim w=7u l=7u
xcip49 VGP OUTP cap_cmim w=7u l=7u
xcip50 VGP OUTP cap_cmim w=7u l=7u
xcip51 VGP OUTP cap_cmim w=7u l=7u
xcip52 VGP OUTP cap_cmim w=7u l=7u
xcip53 VGP OUTP cap_cmim w=7u l=7u
xcip54 VGP OUTP cap_cmim w=7u l=7u
xcip55 VGP OUTP cap_cmim w=7u l=7u
xcip56 VGP OUTP cap_cmim w=7u l=7u
xcip57 VGP OUTP cap_cmim w=7u l=7u
* 0.6 of a unit, 44.8 fF
xcfp VGP OUTP cap_cmim w=5.41u l=5.41u

* integrating capacitor, minus side
xcin1 VGN OUTN cap_cmim w=7u l=7u
xcin2 VGN OUTN cap_cmim w=7u l=7u
xcin3 VGN OUTN cap_cmim w=7u l=7u
xcin4 VGN OUTN cap_cmim w=7u l=7u
xcin5 VGN OUTN cap_cmim w=7u l=7u
xcin6 VGN OUTN cap_cmim w=7u l=7u
xcin7 VGN OUTN cap_cmim w=7u l=7u
xcin8 VGN OUTN cap_cmim w=7u l=7u
xcin9 VGN OUTN cap_cmim w=7u l=7u
xcin10 VGN OUTN cap_cmim w=7u l=7u
xcin11 VGN OUTN cap_cmim w=7u l=7u
xcin12 VGN OUTN cap_cmim w=7u l=7u
xcin13 VGN OUTN cap_cmim w=7u l=7u
xcin14 VGN OUTN cap_cmim w=7u l=7u
xcin15 VGN OUTN cap_cmim w=7u l=7u
xcin16 VGN OUTN cap_cmim w=7u l=7u
xcin17 VGN OUTN cap_cmim w=7u l=7u
xcin18 VGN OUTN cap_cmim w=7u l=7u
xcin19 VGN OUTN cap_cmim w=7u l=7u
xcin20 VGN OUTN cap_cmim w=7u l=7u
xcin21 VGN OUTN cap_cmim w=7u l=7u
xcin22 VGN OUTN cap_cmim w=7u l=7u
xcin23 VGN OUTN cap_cmim w=7u l=7u
xcin24 VGN OUTN cap_cmim w=7u l=7u
xcin25 VGN OUTN cap_cmim w=7u l=7u
xcin26 VGN OUTN cap_cmim w=7u l=7u
xcin27 VGN OUTN cap_cmim w=7u l=7u
xcin28 VGN OUTN cap_cmim w=7u l=7u
xcin29 VGN OUTN cap_cmim w=7u l=7u
xcin30 VGN OUTN cap_cmim w=7u l=7u
xcin31 VGN OUTN cap_cmim w=7u l=7u
xcin32 VGN OUTN cap_cmim w=7u l=7u
xcin33 VGN OUTN cap_cmim w=7u l=7u
xcin34 VGN OUTN cap_cmim w=7u l=7u
xcin35 VGN OUTN cap_cmim w=7u l=7u
xcin36 VGN OUTN cap_cmim w=7u l=7u
xcin37 VGN OUTN cap_cmim w=7u l=7u
xcin38 VGN OUTN cap_cmim w=7u l=7u
xcin39 VGN OUTN cap_cmim w=7u l=7u
xcin40 VGN OUTN cap_cmim w=7u l=7u
xcin41 VGN OUTN cap_cmim w=7u l=7u
xcin42 VGN OUTN cap_cmim w=7u l=7u
xcin43 VGN OUTN cap_cmim w=7u l=7u
xcin44 VGN OUTN cap_cmim w=7u l=7u
xcin45 VGN OUTN cap_cmim w=7u l=7u
xcin46 VGN OUTN cap_cmim w=7u l=7u
xcin47 VGN OUTN cap_cmim w=7u l=7u
xcin48 VGN OUTN cap_cmim w=7u l=7u
xcin49 VGN OUTN cap_cmim w=7u l=7u
xcin50 VGN OUTN cap_cmim w=7u l=7u
xcin51 VGN OUTN cap_cmim w=7u l=7u
xcin52 VGN OUTN cap_cmim w=7u l=7u
xcin53 VGN OUTN cap_cmim w=7u l=7u
xcin54 VGN OUTN cap_cmim w=7u l=7u
xcin55 VGN OUTN cap_cmim w=7u l=7u
xcin56 VGN OUTN cap_cmim w=7u l=7u
xcin57 VGN OUTN cap_cmim w=7u l=7u
* 0.6 of a unit, 44.8 fF
xcfn VGN OUTN cap_cmim w=5.41u l=5.41u

* trim decode
xinv0 trimb0 TRIM0 VDD VSS sg13g2_inv_1
xinv1 trimb1 TRIM1 VDD VSS sg13g2_inv_1
xinv2 trimb2 TRIM2 VDD VSS sg13g2_inv_1
xinv3 trimb3 TRIM3 VDD VSS sg13g2_inv_1

* trim bank, plus side
* 0.3 of a unit each, 22.4 fF
xtp0u1 VGP gp0 cap_cmim w=3.81u l=3.81u
* a switched-off group stays on vcm so it only adds input capacitance
xgp0on OUTP TRIM0 gp0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp0onp OUTP trimb0 gp0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xgp0off VCM trimb0 gp0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp0offp VCM TRIM0 gp0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtp1u1 VGP gp1 cap_cmim w=3.81u l=3.81u
xtp1u2 VGP gp1 cap_cmim w=3.81u l=3.81u
xgp1on OUTP TRIM1 gp1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp1onp OUTP trimb1 gp1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xgp1off VCM trimb1 gp1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp1offp VCM TRIM1 gp1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtp2u1 VGP gp2 cap_cmim w=3.81u l=3.81u
xtp2u2 VGP gp2 cap_cmim w=3.81u l=3.81u
xtp2u3 VGP gp2 cap_cmim w=3.81u l=3.81u
xtp2u4 VGP gp2 cap_cmim w=3.81u l=3.81u
xgp2on OUTP TRIM2 gp2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xgp2onp OUTP trimb2 gp2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
xgp2off VCM trimb2 gp2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp2offp VCM TRIM2 gp2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtp3u1 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u2 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u3 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u4 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u5 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u6 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u7 VGP gp3 cap_cmim w=3.81u l=3.81u
xtp3u8 VGP gp3 cap_cmim w=3.81u l=3.81u
xgp3on OUTP trimb3 gp3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xgp3onp OUTP TRIM3 gp3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
xgp3off VCM TRIM3 gp3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgp3offp VCM trimb3 gp3 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* trim bank, minus side
* 0.3 of a unit each, 22.4 fF
xtn0u1 VGN gn0 cap_cmim w=3.81u l=3.81u
xgn0on OUTN TRIM0 gn0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgn0onp OUTN trimb0 gn0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xgn0off VCM trimb0 gn0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgn0offp VCM TRIM0 gn0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtn1u1 VGN gn1 cap_cmim w=3.81u l=3.81u
xtn1u2 VGN gn1 cap_cmim w=3.81u l=3.81u
xgn1on OUTN TRIM1 gn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgn1onp OUTN trimb1 gn1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xgn1off VCM trimb1 gn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgn1offp VCM TRIM1 gn1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtn2u1 VGN gn2 cap_cmim w=3.81u l=3.81u
xtn2u2 VGN gn2 cap_cmim w=3.81u l=3.81u
xtn2u3 VGN gn2 cap_cmim w=3.81u l=3.81u
xtn2u4 VGN gn2 cap_cmim w=3.81u l=3.81u
xgn2on OUTN TRIM2 gn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xgn2onp OUTN trimb2 gn2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
xgn2off VCM trimb2 gn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgn2offp VCM TRIM2 gn2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtn3u1 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u2 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u3 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u4 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u5 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u6 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u7 VGN gn3 cap_cmim w=3.81u l=3.81u
xtn3u8 VGN gn3 cap_cmim w=3.81u l=3.81u
xgn3on OUTN trimb3 gn3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xgn3onp OUTN TRIM3 gn3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
xgn3off VCM TRIM3 gn3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xgn3offp VCM trimb3 gn3 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset
xrst1 VGP RST VGN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrst2 OUTP RST OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrst3 OUTP RSTB OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1
* tying the virtual grounds to vcmi as well gives them a dc level to start from
xrst4 VGP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrst5 VGN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends int1_array
