* gavota: unity-gain buffer, gavota_ota with inn tied to out

.subckt gavota in out stream vdd vddh vss
xota in out out stream vdd vddh vss gavota_ota
.ends gavota
