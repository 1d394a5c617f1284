# Tuning range too wide

The first varactor, 270 um wide, tuned each band over 19%, so the step near Vtune 0.9 V was steep and the bias noise on the varactor nodes gained more phase noise than needed.

The varactor is now 175 um wide. Each band spans at least 9.8% and the band steps are 4.1 to 5.2%.
