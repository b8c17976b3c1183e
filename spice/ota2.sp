.subckt ota2 VDD VSS INP INN OUTP OUTN IBIAS VCM REFRESH REFRESHB SHARE SHAREB RST RSTB

* bias from the 10 uA reference
* reference diode, 2 uA per square
xmref IBIAS IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1
* one-to-one mirrors feed the bias diodes
xmbiasn vbn IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1
* same density and finger as the sinks
xmdiode vbn vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xmbiasc vbsc IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1
* same density as the sink cascodes
xmscdiode vbsc vbsc scbot VSS sg13_lv_nmos w=16u l=0.5u ng=8
* triode under the diode holds the sinks near 0.13 V, so the cascodes keep 0.11 to 0.14 V
xmsctri scbot vbsc VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xmbiasf vbfc IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1
* same density as the folding cascodes
xmfcdiode vbfc vbfc fcbot VSS sg13_lv_nmos w=20u l=1u ng=10
* triode under the diode puts the folding nodes near 0.26 V
xmfctri fcbot vbfc VSS VSS sg13_lv_nmos w=0.8u l=1u ng=1
* wide diode puts about 0.2 V under the top sources
xmcasp vbpc vbpc VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* sink for the pmos cascode bias, same density as the sinks
xmsinkc vbpc vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=4

* input pair and tail
* 200 uA, low density leaves headroom over the pair at slow_cold
xmtail tail IBIAS VDD VDD sg13_lv_pmos w=100u l=0.5u ng=20
* moderate inversion at 100 uA for gm near 1.5 mS, body on the tail against body effect
xminp foldn INP tail tail sg13_lv_pmos w=80u l=0.35u ng=40
xminn foldp INN tail tail sg13_lv_pmos w=80u l=0.35u ng=40

* sinks, 130 uA a side, cascoded
* long and wide, so they saturate at 0.15 V
* The kit's nmos reaches only about 1.5 V of early voltage at any length, so the sinks are cascoded
* to keep the folding nodes at the input pair's own output resistance.
xmsinkp sinkp vbn VSS VSS sg13_lv_nmos w=240u l=2u ng=60
xmsinkn sinkn vbn VSS VSS sg13_lv_nmos w=240u l=2u ng=60
xmscp foldp vbsc sinkp VSS sg13_lv_nmos w=200u l=0.5u ng=100
xmscn foldn vbsc sinkn VSS sg13_lv_nmos w=200u l=0.5u ng=100

* output branches, 30 uA a side
* Long nmos cascodes for gain, wide pmos cascodes and sources for 0.2 V drops at the top of the swing.
xmcnp OUTP vbfc foldp VSS sg13_lv_nmos w=60u l=1u ng=30
xmcnn OUTN vbfc foldn VSS sg13_lv_nmos w=60u l=1u ng=30
xmcpp OUTP vbpc topp VDD sg13_lv_pmos w=40u l=0.5u ng=20
xmcpn OUTN vbpc topn VDD sg13_lv_pmos w=40u l=0.5u ng=20
* top sources carry the common-mode control
xmtopp topp cmc VDD VDD sg13_lv_pmos w=50u l=1u ng=20
xmtopn topn cmc VDD VDD sg13_lv_pmos w=50u l=1u ng=20

* replica half at one tenth
* Its top gate hangs on its own output near 0.6 V, so vbcm is the gate voltage that balances a half
* circuit at the real node voltages. Fingers match the real devices, because unequal fingers alone
* moved the output common mode by 20 mV.
xreptail reptail IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1
xrepinp repfold INP reptail reptail sg13_lv_pmos w=4u l=0.35u ng=2
xrepinn repfold INN reptail reptail sg13_lv_pmos w=4u l=0.35u ng=2
xrepsink repsink vbn VSS VSS sg13_lv_nmos w=24u l=2u ng=6
xrepsc repfold vbsc repsink VSS sg13_lv_nmos w=20u l=0.5u ng=10
xrepcasn vbcm vbfc repfold VSS sg13_lv_nmos w=6u l=1u ng=3
xrepcasp vbcm vbpc reptop VDD sg13_lv_pmos w=4u l=0.5u ng=2
xreptop reptop vbcm VDD VDD sg13_lv_pmos w=5u l=1u ng=2

* switched-capacitor cmfb
* sense, 200 fF a side against about 1 pF of controlled gates
xsensep cmc OUTP cap_cmim w=11.5u l=11.5u
xsensen cmc OUTN cap_cmim w=11.5u l=11.5u
* refresh, as large, so a kick is corrected within a few cycles
xrefp cmsp cmop cap_cmim w=11.5u l=11.5u
xrefn cmsn cmon cap_cmim w=11.5u l=11.5u

* refresh on vcm and vbcm
* minimum switches still settle 200 fF within a few ns
xs1n cmop REFRESH VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1p cmop REFRESHB VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs2n cmon REFRESH VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2p cmon REFRESHB VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs3n cmsp REFRESH vbcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs3p cmsp REFRESHB vbcm VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs4n cmsn REFRESH vbcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs4p cmsn REFRESHB vbcm VDD sg13_lv_pmos w=1u l=0.13u ng=1

* share with the sense caps
xs5n cmop SHARE OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5p cmop SHAREB OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs6n cmon SHARE OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs6p cmon SHAREB OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs7n cmsp SHARE cmc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs7p cmsp SHAREB cmc VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs8n cmsn SHARE cmc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xs8p cmsn SHAREB cmc VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset ties the sense caps to their bias
xr1n OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr1p OUTP RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xr2n OUTN RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xr2p OUTN RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xr3n cmc RST vbcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xr3p cmc RSTB vbcm VDD sg13_lv_pmos w=1u l=0.13u ng=1

* wire loads
* outputs run to the array and the next stage
xwop OUTP VSS cparasitic c=5f
xwon OUTN VSS cparasitic c=5f
xwcmc cmc VSS cparasitic c=2f

.ends ota2
