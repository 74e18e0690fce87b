* Cell headers of a made-up library for the converter's tests
.subckt testkit__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt testkit__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
+ Q_N
.ends
