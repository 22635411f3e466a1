FILL_1 filler: supply leakage of one filler between the row's rails
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
xfill VGND VNB VPB VPWR FILL_1
.tran 0.1n 10n
.meas tran ipwr avg i(vpwr) from=1n to=10n
.meas tran ipb avg i(vpb) from=1n to=10n
.meas tran leakage_pw param='-(ipwr + ipb) * vdd * 1e12'
.end
