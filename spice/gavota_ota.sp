* gavota_ota: DB-OTA with DDPM offset trim, built from the seven leaf cells

.subckt gavota_ota inp inn out stream vdd vddh vss
xcore inp inn a_p a_n cal_up cal_dn cal_upn cal_dnp cal_g cal_gb vdd vss gavota_core
xfilter cal_up cal_dn cal_upn cal_dnp a_p a_n vdd vss cal_filter
xsum vcmp a_p a_n vdd vss sum_network
xchain a_p a_n x_p x_n x_pb x_nb vdd vss dm_chain
xcm x_p x_n vcmp vdd vss cm_extractor
xout x_p x_nb out vdd vss output_stage
xdriver stream cal_g cal_gb vddh vss cal_driver

* WIRE LOAD ESTIMATES
* Nets between leaves, about 10 um of metal each outside the drawn core
cw_a_p a_p vss 2f
cw_a_n a_n vss 2f
cw_vcmp vcmp vss 3f
cw_cal_up cal_up vss 2f
cw_cal_dn cal_dn vss 2f
cw_cal_upn cal_upn vss 2f
cw_cal_dnp cal_dnp vss 2f
cw_cal_g cal_g vss 3f
cw_cal_gb cal_gb vss 3f
cw_x_p x_p vss 2f
cw_x_n x_n vss 2f
cw_x_pb x_pb vss 2f
cw_x_nb x_nb vss 2f
.ends gavota_ota
