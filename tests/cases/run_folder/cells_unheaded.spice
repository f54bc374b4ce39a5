* The cells of bench thd
* gavota_core, extracted by Magic
.subckt gavota_core inp inn vcmp a_p a_n cal_up cal_dn cal_g cal_gb vdd vss
X0 vdd inp a_p vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=2u pre_layout=0
X1 cps cal_gb cps vdd sg13_lv_pmos ad=0.68p pd=4.68u as=4.2941p ps=34.04u w=2u l=0.13u pre_layout=0
X2 vdd inp cps vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=2u pre_layout=0
X3 vdd vcmp cps vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=2u pre_layout=0
X4 cns cal_gb cns vss sg13_lv_nmos ad=0.1005p pd=1.34u as=1.5409p ps=12.82u w=0.15u l=0.13u pre_layout=0
X5 cps cal_g cal_up vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=34.5129p ps=0.22417m w=0.15u l=20u pre_layout=0
X7 a_n inn vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=20u pre_layout=0
X8 vdd vdd vdd vdd sg13_lv_pmos ad=0.816p pd=5.48u as=24.5976p ps=0.15324m w=2.4u l=2u pre_layout=0
X9 a_p inp vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=20u pre_layout=0
X10 vdd vdd vdd vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0 ps=0 w=2.4u l=2u pre_layout=0
X11 a_n inn vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=20u pre_layout=0
X12 a_n inn vdd vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=2u pre_layout=0
X13 vss inp cns vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=20u pre_layout=0
X14 cns cal_g cal_dn vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X15 vss vcmp cns vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=20u pre_layout=0
X16 vss vss vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=20u pre_layout=0
X17 a_p inp vdd vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=2u pre_layout=0
X18 a_p inp vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=20u pre_layout=0
X19 vdd inn a_n vdd sg13_lv_pmos ad=0.816p pd=5.48u as=0.816p ps=5.48u w=2.4u l=2u pre_layout=0
Cw0 a_n a_p 4.7156e-16
Cw1 a_n inn 3.1294e-16
Cw2 a_n inp 2.82e-18
Cw3 a_n vdd 4.054e-16
Cw4 a_n vss 5.5053e-16
Cw5 a_p inn 1.4463e-16
Cw6 a_p inp 5.171e-16
Cw7 a_p vdd 6.602e-16
Cw8 a_p vss 1.09648e-15
Cw9 cal_dn cal_g 1.406e-17
Cw10 cal_dn cns 4.2574e-16
Cw11 cal_dn inp 1.5e-18
Cw12 cal_dn vcmp 1.72e-17
Cw13 cal_dn vss 3.5473e-16
Cw14 cal_g cal_gb 9.1685e-16
Cw15 cal_g cal_up 4.86e-17
Cw16 cal_g cns 2.371e-17
Cw17 cal_g cps 9.7e-17
Cw18 cal_g inp 4.872e-17
Cw19 cal_g vcmp 2.9391e-16
Cw20 cal_g vdd 2.1701e-16
Cw21 cal_g vss 9.9814e-16
Cw22 cal_gb cal_up 3.5e-18
Cw23 cal_gb cns 6.235e-17
Cw24 cal_gb cps 9.914e-17
Cw25 cal_gb inp 3.192e-17
Cw26 cal_gb vcmp 3.984e-16
Cw27 cal_gb vdd 1.9919e-16
Cw28 cal_gb vss 1.06568e-15
Cw29 cal_up cns 7.86e-18
Cw30 cal_up cps 9.9047e-16
Cw31 cal_up inp 1.902e-17
Cw32 cal_up vcmp 2.08e-17
Cw33 cal_up vdd 4.0049e-16
Cw34 cal_up vss 1.2941e-16
Cw35 cns cps 5.684e-17
Cw36 cns inp 7.327e-17
Cw37 cns vcmp 1.0999e-16
Cw38 cns vdd 2.651e-17
Cw39 cns vss 2.06225e-15
Cw40 cps inp 4.5666e-16
Cw41 cps vcmp 1.8959e-16
Cw42 cps vdd 1.28997e-15
Cw43 cps vss 5.8301e-16
Cw44 inn inp 3.09246e-15
Cw45 inn vdd 2.39489e-15
Cw46 inn vss 6.04763e-15
Cw47 inp vcmp 1.32434e-15
Cw48 inp vdd 3.83609e-15
Cw49 inp vss 1.3174e-14
Cw50 vcmp vdd 1.11625e-15
Cw51 vcmp vss 4.63053e-15
Cw52 vdd vss 4.867e-16
.ends gavota_core

.subckt cal_filter cal_up cal_dn a_p a_n vdd vss
XCP cal_dn vdd cap_cmim w=20u l=20u m=1
XMDP1 cal_dn cal_dn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMDP2 cal_dn cal_dn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMDP3 cal_dn cal_dn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMDP4 cal_dn cal_dn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XRP cal_dn gp vss rppd w=0.5u l=245u m=1 b=59
XCP2 gp vdd cap_cmim w=22.4u l=22.4u m=1
XMP1 a_p gp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMP2 a_p gp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMP3 a_p gp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMPA1 a_n vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMPA2 a_n vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMPA3 a_n vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XCN cal_up vss cap_cmim w=20u l=20u m=1
XMDN1 cal_up cal_up vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMDN2 cal_up cal_up vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMDN3 cal_up cal_up vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMDN4 cal_up cal_up vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMDN5 cal_up cal_up vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XRN cal_up gn vss rppd w=0.5u l=245u m=1 b=59
XCN2 gn vss cap_cmim w=22.4u l=22.4u m=1
XMN1 a_p gn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMN2 a_p gn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMN3 a_p gn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMNA1 a_n vss vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMNA2 a_n vss vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
XMNA3 a_n vss vss vss sg13_lv_nmos w=0.3u l=4u ng=1 m=1
.ends cal_filter

* sum_network
.subckt sum_network vcmp a_p a_n vdd vss
XMPSPA a_p vcmp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 m=1
XMNSPA a_p vcmp vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XMPSPB a_p vcmp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 m=1
XMNSPB a_p vcmp vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XMPSNA a_n vcmp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 m=1
XMNSNA a_n vcmp vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XMPSNB a_n vcmp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 m=1
XMNSNB a_n vcmp vss vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
.ends sum_network

* dm_chain
.subckt dm_chain a_p a_n x_p x_n x_pb x_nb vdd vss
XMP2P b_p a_p vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMN2P b_p a_p vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
CW_BP b_p vss 1f m=1
XMP3P x_pb b_p vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMN3P x_pb b_p vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP4P x_p x_pb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMN4P x_p x_pb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP2N b_n a_n vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMN2N b_n a_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
CW_BN b_n vss 1f m=1
XMP3N x_nb b_n vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMN3N x_nb b_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMP4N x_n x_nb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMN4N x_n x_nb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
.ends dm_chain

* cm_extractor
.subckt cm_extractor x_p x_n vcmp vdd vss
XMPA1 nd x_p vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMPA2 nd x_n vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
CW_ND nd vss 1f m=1
XMNA1 nd x_p na vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
CW_NA na vss 1f m=1
XMNA2 na x_n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMPAI gdn nd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMNAI gdn nd vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
CW_GDN gdn vss 1f m=1
XMPO1 po x_p vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
XMPO2 nr x_n po vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
CW_PO po vss 1f m=1
XMNO1 nr x_p vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMNO2 nr x_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
CW_NR nr vss 1f m=1
XMPOI gup nr vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMNOI gup nr vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
CW_GUP gup vss 1f m=1
XRPCMP vdd spcmp vss rppd w=0.5u l=400u m=1 b=0
CW_SPCMP spcmp vss 1f m=1
XMPCMP vcmp gup spcmp vdd sg13_lv_pmos w=0.25u l=1u ng=1 m=1
XCCMP vcmp vss cap_cmim w=50u l=50u m=1
XMNCMP vcmp gdn sncmp vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
CW_SNCMP sncmp vss 1f m=1
XRNCMP sncmp vss vss rppd w=0.5u l=400u m=1 b=0
.ends cm_extractor

* output_stage
.subckt output_stage x_p x_nb out vdd vss
XMPG1 pg x_p vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XMPG2 pg x_nb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
CW_PG pg vss 1f m=1
XMNG1 pg x_p ng1 vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
CW_NG1 ng1 vss 1f m=1
XMNG2 ng1 x_nb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMPN1 pn1 x_p vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
XMPN2 ngt x_nb pn1 vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1
CW_PN1 pn1 vss 1f m=1
XMNN1 ngt x_p vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XMNN2 ngt x_nb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
CW_NGT ngt vss 1f m=1
XRSP vdd sp vss rppd w=0.5u l=400u m=1 b=0
CW_SP sp vss 1f m=1
XMPOUT out pg sp vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMNOUT out ngt sn vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
CW_SN sn vss 1f m=1
XRSN sn vss vss rppd w=0.5u l=400u m=1 b=0
.ends output_stage

* cal_driver
.subckt cal_driver stream cal_g cal_gb vddh vss
XMP1 cal_gb stream vddh vddh sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 cal_gb stream vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CW_GB cal_gb vss 1f m=1
XMP2 cal_g cal_gb vddh vddh sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 cal_g cal_gb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends cal_driver
