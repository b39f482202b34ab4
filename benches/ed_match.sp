excess_delay r/f match over codes

* SUPPLIES
vdda vdda 0 {vdd}
xbias vdda 0 0 vdda vdda ib bias

* CODE
* Each code is set 6 ns before its r edge while the block is empty; fine codes are Gray
vc3 c3_s 0 pwl(0 0 222.32n 0 222.42n {vdd} 621.84n {vdd} 621.94n 0)
rc3 c3_s c3 500
vc2 c2_s 0 pwl(0 0 89.76n 0 89.86n {vdd} 222.32n {vdd} 222.42n 0 399.68n 0 399.78n {vdd})
rc2 c2_s c2 500
vc1 c1_s 0 pwl(0 0 40.28n 0 40.38n {vdd} 89.76n {vdd} 89.86n 0 150.44n 0 150.54n {vdd} 222.32n {vdd} 222.42n 0 305.4n 0 305.5n {vdd} 399.68n {vdd} 399.78n 0 505.16n 0 505.26n {vdd} 621.84n {vdd} 621.94n 0)
rc1 c1_s c1 500
vc0 c0_s 0 pwl(0 0 19.74n 0 19.84n {vdd} 40.28n {vdd} 40.38n 0 63.62n 0 63.72n {vdd} 89.76n {vdd} 89.86n 0 118.7n 0 118.8n {vdd} 150.44n {vdd} 150.54n 0 184.98n 0 185.08n {vdd} 222.32n {vdd} 222.42n 0 262.46n 0 262.56n {vdd} 305.4n {vdd} 305.5n 0 351.14n 0 351.24n {vdd} 399.68n {vdd} 399.78n 0 451.02n 0 451.12n {vdd} 505.16n {vdd} 505.26n 0 562.1n 0 562.2n {vdd})
rc0 c0_s c0 500
vg6 g6_s 0 pwl(0 0 823.34n 0 823.44n {vdd})
rg6 g6_s g6 500
vg5 g5_s 0 pwl(0 0 753.21n 0 753.31n {vdd} 897.95n {vdd} 898.05n 0)
rg5 g5_s g5 500
vg4 g4_s 0 pwl(0 0 686.44n 0 686.54n {vdd} 787.19n {vdd} 787.29n 0 859.56n 0 859.66n {vdd} 897.95n {vdd} 898.05n 0)
rg4 g4_s g4 500
vg3 g3_s 0 pwl(0 0 653.65n 0 653.75n {vdd} 719.3n {vdd} 719.4n 0)
rg3 g3_s g3 500
vg2 g2_s 0 pwl(0 0)
rg2 g2_s g2 500
vg1 g1_s 0 pwl(0 0)
rg1 g1_s g1 500
vg0 g0_s 0 pwl(0 0 621.84n 0 621.94n {vdd} 653.65n {vdd} 653.75n 0)
rg0 g0_s g0 500

* PULSES
* r and f 1 ns wide, f 2 ns after r
vr r_s 0 pwl(0 0 8n 0 8.1n {vdd} 9.1n {vdd} 9.2n 0 25.74n 0 25.84n {vdd} 26.84n {vdd} 26.94n 0 46.28n 0 46.38n {vdd} 47.38n {vdd} 47.48n 0 69.62n 0 69.72n {vdd} 70.72n {vdd} 70.82n 0 95.76n 0 95.86n {vdd} 96.86n {vdd} 96.96n 0 124.7n 0 124.8n {vdd} 125.8n {vdd} 125.9n 0 156.44n 0 156.54n {vdd} 157.54n {vdd} 157.64n 0 190.98n 0 191.08n {vdd} 192.08n {vdd} 192.18n 0 228.32n 0 228.42n {vdd} 229.42n {vdd} 229.52n 0 268.46n 0 268.56n {vdd} 269.56n {vdd} 269.66n 0 311.4n 0 311.5n {vdd} 312.5n {vdd} 312.6n 0 357.14n 0 357.24n {vdd} 358.24n {vdd} 358.34n 0 405.68n 0 405.78n {vdd} 406.78n {vdd} 406.88n 0 457.02n 0 457.12n {vdd} 458.12n {vdd} 458.22n 0 511.16n 0 511.26n {vdd} 512.26n {vdd} 512.36n 0 568.1n 0 568.2n {vdd} 569.2n {vdd} 569.3n 0 627.84n 0 627.94n {vdd} 628.94n {vdd} 629.04n 0 659.65n 0 659.75n {vdd} 660.75n {vdd} 660.85n 0 692.44n 0 692.54n {vdd} 693.54n {vdd} 693.64n 0 725.3n 0 725.4n {vdd} 726.4n {vdd} 726.5n 0 759.21n 0 759.31n {vdd} 760.31n {vdd} 760.41n 0 793.19n 0 793.29n {vdd} 794.29n {vdd} 794.39n 0 829.34n 0 829.44n {vdd} 830.44n {vdd} 830.54n 0 865.56n 0 865.66n {vdd} 866.66n {vdd} 866.76n 0 903.95n 0 904.05n {vdd} 905.05n {vdd} 905.15n 0)
rr r_s r_in 500
vf f_s 0 pwl(0 0 10n 0 10.1n {vdd} 11.1n {vdd} 11.2n 0 27.74n 0 27.84n {vdd} 28.84n {vdd} 28.94n 0 48.28n 0 48.38n {vdd} 49.38n {vdd} 49.48n 0 71.62n 0 71.72n {vdd} 72.72n {vdd} 72.82n 0 97.76n 0 97.86n {vdd} 98.86n {vdd} 98.96n 0 126.7n 0 126.8n {vdd} 127.8n {vdd} 127.9n 0 158.44n 0 158.54n {vdd} 159.54n {vdd} 159.64n 0 192.98n 0 193.08n {vdd} 194.08n {vdd} 194.18n 0 230.32n 0 230.42n {vdd} 231.42n {vdd} 231.52n 0 270.46n 0 270.56n {vdd} 271.56n {vdd} 271.66n 0 313.4n 0 313.5n {vdd} 314.5n {vdd} 314.6n 0 359.14n 0 359.24n {vdd} 360.24n {vdd} 360.34n 0 407.68n 0 407.78n {vdd} 408.78n {vdd} 408.88n 0 459.02n 0 459.12n {vdd} 460.12n {vdd} 460.22n 0 513.16n 0 513.26n {vdd} 514.26n {vdd} 514.36n 0 570.1n 0 570.2n {vdd} 571.2n {vdd} 571.3n 0 629.84n 0 629.94n {vdd} 630.94n {vdd} 631.04n 0 661.65n 0 661.75n {vdd} 662.75n {vdd} 662.85n 0 694.44n 0 694.54n {vdd} 695.54n {vdd} 695.64n 0 727.3n 0 727.4n {vdd} 728.4n {vdd} 728.5n 0 761.21n 0 761.31n {vdd} 762.31n {vdd} 762.41n 0 795.19n 0 795.29n {vdd} 796.29n {vdd} 796.39n 0 831.34n 0 831.44n {vdd} 832.44n {vdd} 832.54n 0 867.56n 0 867.66n {vdd} 868.66n {vdd} 868.76n 0 905.95n 0 906.05n {vdd} 907.05n {vdd} 907.15n 0)
rf f_s f_in 500

* DEVICE UNDER TEST
xd vdda 0 ib 0 0 r_in f_in c3 c2 c1 c0 g6 g5 g4 g3 g2 g1 g0 r_out f_out excess_delay
xlr r_out 0 0 vdda vdda nr sky130_fd_sc_hd__inv_1
xlf f_out 0 0 vdda vdda nf sky130_fd_sc_hd__inv_1
cw_r r_out 0 10f
cw_f f_out 0 10f

.tran 50p 938.58n

* FIGURES
.meas tran dr_c00 trig v(r_in) val={vdd/2} rise=1 targ v(r_out) val={vdd/2} rise=1
.meas tran df_c00 trig v(f_in) val={vdd/2} rise=1 targ v(f_out) val={vdd/2} rise=1
.meas tran rf_c00 param='(df_c00-dr_c00)*1e12'
.meas tran dr_c01 trig v(r_in) val={vdd/2} rise=2 targ v(r_out) val={vdd/2} rise=2
.meas tran df_c01 trig v(f_in) val={vdd/2} rise=2 targ v(f_out) val={vdd/2} rise=2
.meas tran rf_c01 param='(df_c01-dr_c01)*1e12'
.meas tran dr_c02 trig v(r_in) val={vdd/2} rise=3 targ v(r_out) val={vdd/2} rise=3
.meas tran df_c02 trig v(f_in) val={vdd/2} rise=3 targ v(f_out) val={vdd/2} rise=3
.meas tran rf_c02 param='(df_c02-dr_c02)*1e12'
.meas tran dr_c03 trig v(r_in) val={vdd/2} rise=4 targ v(r_out) val={vdd/2} rise=4
.meas tran df_c03 trig v(f_in) val={vdd/2} rise=4 targ v(f_out) val={vdd/2} rise=4
.meas tran rf_c03 param='(df_c03-dr_c03)*1e12'
.meas tran dr_c04 trig v(r_in) val={vdd/2} rise=5 targ v(r_out) val={vdd/2} rise=5
.meas tran df_c04 trig v(f_in) val={vdd/2} rise=5 targ v(f_out) val={vdd/2} rise=5
.meas tran rf_c04 param='(df_c04-dr_c04)*1e12'
.meas tran dr_c05 trig v(r_in) val={vdd/2} rise=6 targ v(r_out) val={vdd/2} rise=6
.meas tran df_c05 trig v(f_in) val={vdd/2} rise=6 targ v(f_out) val={vdd/2} rise=6
.meas tran rf_c05 param='(df_c05-dr_c05)*1e12'
.meas tran dr_c06 trig v(r_in) val={vdd/2} rise=7 targ v(r_out) val={vdd/2} rise=7
.meas tran df_c06 trig v(f_in) val={vdd/2} rise=7 targ v(f_out) val={vdd/2} rise=7
.meas tran rf_c06 param='(df_c06-dr_c06)*1e12'
.meas tran dr_c07 trig v(r_in) val={vdd/2} rise=8 targ v(r_out) val={vdd/2} rise=8
.meas tran df_c07 trig v(f_in) val={vdd/2} rise=8 targ v(f_out) val={vdd/2} rise=8
.meas tran rf_c07 param='(df_c07-dr_c07)*1e12'
.meas tran dr_c08 trig v(r_in) val={vdd/2} rise=9 targ v(r_out) val={vdd/2} rise=9
.meas tran df_c08 trig v(f_in) val={vdd/2} rise=9 targ v(f_out) val={vdd/2} rise=9
.meas tran rf_c08 param='(df_c08-dr_c08)*1e12'
.meas tran dr_c09 trig v(r_in) val={vdd/2} rise=10 targ v(r_out) val={vdd/2} rise=10
.meas tran df_c09 trig v(f_in) val={vdd/2} rise=10 targ v(f_out) val={vdd/2} rise=10
.meas tran rf_c09 param='(df_c09-dr_c09)*1e12'
.meas tran dr_c10 trig v(r_in) val={vdd/2} rise=11 targ v(r_out) val={vdd/2} rise=11
.meas tran df_c10 trig v(f_in) val={vdd/2} rise=11 targ v(f_out) val={vdd/2} rise=11
.meas tran rf_c10 param='(df_c10-dr_c10)*1e12'
.meas tran dr_c11 trig v(r_in) val={vdd/2} rise=12 targ v(r_out) val={vdd/2} rise=12
.meas tran df_c11 trig v(f_in) val={vdd/2} rise=12 targ v(f_out) val={vdd/2} rise=12
.meas tran rf_c11 param='(df_c11-dr_c11)*1e12'
.meas tran dr_c12 trig v(r_in) val={vdd/2} rise=13 targ v(r_out) val={vdd/2} rise=13
.meas tran df_c12 trig v(f_in) val={vdd/2} rise=13 targ v(f_out) val={vdd/2} rise=13
.meas tran rf_c12 param='(df_c12-dr_c12)*1e12'
.meas tran dr_c13 trig v(r_in) val={vdd/2} rise=14 targ v(r_out) val={vdd/2} rise=14
.meas tran df_c13 trig v(f_in) val={vdd/2} rise=14 targ v(f_out) val={vdd/2} rise=14
.meas tran rf_c13 param='(df_c13-dr_c13)*1e12'
.meas tran dr_c14 trig v(r_in) val={vdd/2} rise=15 targ v(r_out) val={vdd/2} rise=15
.meas tran df_c14 trig v(f_in) val={vdd/2} rise=15 targ v(f_out) val={vdd/2} rise=15
.meas tran rf_c14 param='(df_c14-dr_c14)*1e12'
.meas tran dr_c15 trig v(r_in) val={vdd/2} rise=16 targ v(r_out) val={vdd/2} rise=16
.meas tran df_c15 trig v(f_in) val={vdd/2} rise=16 targ v(f_out) val={vdd/2} rise=16
.meas tran rf_c15 param='(df_c15-dr_c15)*1e12'
.meas tran dr_f001 trig v(r_in) val={vdd/2} rise=17 targ v(r_out) val={vdd/2} rise=17
.meas tran df_f001 trig v(f_in) val={vdd/2} rise=17 targ v(f_out) val={vdd/2} rise=17
.meas tran rf_f001 param='(df_f001-dr_f001)*1e12'
.meas tran dr_f015 trig v(r_in) val={vdd/2} rise=18 targ v(r_out) val={vdd/2} rise=18
.meas tran df_f015 trig v(f_in) val={vdd/2} rise=18 targ v(f_out) val={vdd/2} rise=18
.meas tran rf_f015 param='(df_f015-dr_f015)*1e12'
.meas tran dr_f016 trig v(r_in) val={vdd/2} rise=19 targ v(r_out) val={vdd/2} rise=19
.meas tran df_f016 trig v(f_in) val={vdd/2} rise=19 targ v(f_out) val={vdd/2} rise=19
.meas tran rf_f016 param='(df_f016-dr_f016)*1e12'
.meas tran dr_f031 trig v(r_in) val={vdd/2} rise=20 targ v(r_out) val={vdd/2} rise=20
.meas tran df_f031 trig v(f_in) val={vdd/2} rise=20 targ v(f_out) val={vdd/2} rise=20
.meas tran rf_f031 param='(df_f031-dr_f031)*1e12'
.meas tran dr_f032 trig v(r_in) val={vdd/2} rise=21 targ v(r_out) val={vdd/2} rise=21
.meas tran df_f032 trig v(f_in) val={vdd/2} rise=21 targ v(f_out) val={vdd/2} rise=21
.meas tran rf_f032 param='(df_f032-dr_f032)*1e12'
.meas tran dr_f063 trig v(r_in) val={vdd/2} rise=22 targ v(r_out) val={vdd/2} rise=22
.meas tran df_f063 trig v(f_in) val={vdd/2} rise=22 targ v(f_out) val={vdd/2} rise=22
.meas tran rf_f063 param='(df_f063-dr_f063)*1e12'
.meas tran dr_f064 trig v(r_in) val={vdd/2} rise=23 targ v(r_out) val={vdd/2} rise=23
.meas tran df_f064 trig v(f_in) val={vdd/2} rise=23 targ v(f_out) val={vdd/2} rise=23
.meas tran rf_f064 param='(df_f064-dr_f064)*1e12'
.meas tran dr_f095 trig v(r_in) val={vdd/2} rise=24 targ v(r_out) val={vdd/2} rise=24
.meas tran df_f095 trig v(f_in) val={vdd/2} rise=24 targ v(f_out) val={vdd/2} rise=24
.meas tran rf_f095 param='(df_f095-dr_f095)*1e12'
.meas tran dr_f127 trig v(r_in) val={vdd/2} rise=25 targ v(r_out) val={vdd/2} rise=25
.meas tran df_f127 trig v(f_in) val={vdd/2} rise=25 targ v(f_out) val={vdd/2} rise=25
.meas tran rf_f127 param='(df_f127-dr_f127)*1e12'
.meas tran rf_spread_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(rf_c00,rf_c01),rf_c02),rf_c03),rf_c04),rf_c05),rf_c06),rf_c07),rf_c08),rf_c09),rf_c10),rf_c11),rf_c12),rf_c13),rf_c14),rf_c15),rf_f001),rf_f015),rf_f016),rf_f031),rf_f032),rf_f063),rf_f064),rf_f095),rf_f127)-min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(rf_c00,rf_c01),rf_c02),rf_c03),rf_c04),rf_c05),rf_c06),rf_c07),rf_c08),rf_c09),rf_c10),rf_c11),rf_c12),rf_c13),rf_c14),rf_c15),rf_f001),rf_f015),rf_f016),rf_f031),rf_f032),rf_f063),rf_f064),rf_f095),rf_f127)'
.meas tran rf_spread_fine_ps param='max(max(max(max(max(max(max(max(max(rf_c05,rf_f001),rf_f015),rf_f016),rf_f031),rf_f032),rf_f063),rf_f064),rf_f095),rf_f127)-min(min(min(min(min(min(min(min(min(rf_c05,rf_f001),rf_f015),rf_f016),rf_f031),rf_f032),rf_f063),rf_f064),rf_f095),rf_f127)'
.meas tran rf_offset_ps param='(rf_c00+rf_c01+rf_c02+rf_c03+rf_c04+rf_c05+rf_c06+rf_c07+rf_c08+rf_c09+rf_c10+rf_c11+rf_c12+rf_c13+rf_c14+rf_c15+rf_f001+rf_f015+rf_f016+rf_f031+rf_f032+rf_f063+rf_f064+rf_f095+rf_f127)/25'
.end
