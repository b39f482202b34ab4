excess_delay f-minus-r delay over fine codes and widths, both chain assignments

* CORNER
* sc scales a typical delay to the corner; tc is the coarse part at the corner's coarse code, the
* one the search settles on for the loop's delay there (5 at typical, 1 at slow_cold, 11 at fast_hot).
.param sc={vdd > 1.9 ? 0.8 : (vdd < 1.7 ? 1.85 : 1)}
.param lsb={vdd > 1.9 ? 212p : (vdd < 1.7 ? 350p : 260p)}
.param tc={vdd > 1.9 ? 14.3n : (vdd < 1.7 ? 3.7n : 10n)}

* SUPPLIES
vdda vdda 0 {vdd}
xbias vdda 0 0 vdda vdda ib bias

* PASS SCHEDULE
* Every code and width runs on two passes in a row, so that each chain carries r once and f once.
* A pass starts with the code change, r follows 3 ns later and f after the width, and both fall
* 1.2 ns after f. clear has the sampler's short pulse between its two phases, and its rise at the
* end comes 0.3 ns before the inputs fall.
.param t0=2n
.param w0={0*lsb} t1={t0 + tc + (7.7n + 0.000n)*sc + 2*w0}
.param w1={0*lsb} t2={t1 + tc + (7.7n + 0.000n)*sc + 2*w1}
.param w2={6*lsb} t3={t2 + tc + (7.7n + 0.000n)*sc + 2*w2}
.param w3={6*lsb} t4={t3 + tc + (7.7n + 0.000n)*sc + 2*w3}
.param w4={12*lsb} t5={t4 + tc + (7.7n + 0.000n)*sc + 2*w4}
.param w5={12*lsb} t6={t5 + tc + (7.7n + 0.000n)*sc + 2*w5}
.param w6={17*lsb} t7={t6 + tc + (7.7n + 0.000n)*sc + 2*w6}
.param w7={17*lsb} t8={t7 + tc + (7.7n + 0.000n)*sc + 2*w7}
.param w8={0*lsb} t9={t8 + tc + (7.7n + 6.9n)*sc + 2*w8}
.param w9={0*lsb} t10={t9 + tc + (7.7n + 6.9n)*sc + 2*w9}
.param w10={6*lsb} t11={t10 + tc + (7.7n + 6.9n)*sc + 2*w10}
.param w11={6*lsb} t12={t11 + tc + (7.7n + 6.9n)*sc + 2*w11}
.param w12={12*lsb} t13={t12 + tc + (7.7n + 6.9n)*sc + 2*w12}
.param w13={12*lsb} t14={t13 + tc + (7.7n + 6.9n)*sc + 2*w13}
.param w14={17*lsb} t15={t14 + tc + (7.7n + 6.9n)*sc + 2*w14}
.param w15={17*lsb} t16={t15 + tc + (7.7n + 6.9n)*sc + 2*w15}
.param w16={0*lsb} t17={t16 + tc + (7.7n + 6.95n)*sc + 2*w16}
.param w17={0*lsb} t18={t17 + tc + (7.7n + 6.95n)*sc + 2*w17}
.param w18={6*lsb} t19={t18 + tc + (7.7n + 6.95n)*sc + 2*w18}
.param w19={6*lsb} t20={t19 + tc + (7.7n + 6.95n)*sc + 2*w19}
.param w20={12*lsb} t21={t20 + tc + (7.7n + 6.95n)*sc + 2*w20}
.param w21={12*lsb} t22={t21 + tc + (7.7n + 6.95n)*sc + 2*w21}
.param w22={17*lsb} t23={t22 + tc + (7.7n + 6.95n)*sc + 2*w22}
.param w23={17*lsb} t24={t23 + tc + (7.7n + 6.95n)*sc + 2*w23}
.param w24={0*lsb} t25={t24 + tc + (7.7n + 13.8n)*sc + 2*w24}
.param w25={0*lsb} t26={t25 + tc + (7.7n + 13.8n)*sc + 2*w25}
.param w26={6*lsb} t27={t26 + tc + (7.7n + 13.8n)*sc + 2*w26}
.param w27={6*lsb} t28={t27 + tc + (7.7n + 13.8n)*sc + 2*w27}
.param w28={12*lsb} t29={t28 + tc + (7.7n + 13.8n)*sc + 2*w28}
.param w29={12*lsb} t30={t29 + tc + (7.7n + 13.8n)*sc + 2*w29}
.param w30={17*lsb} t31={t30 + tc + (7.7n + 13.8n)*sc + 2*w30}
.param w31={17*lsb} t32={t31 + tc + (7.7n + 13.8n)*sc + 2*w31}

* g7
vg7 g7_s 0 pwl(0 0 {t16} 0 {t16+100p} {vdd})
rg7 g7_s g7 500
* g6
vg6 g6_s 0 pwl(0 0 {t8} 0 {t8+100p} {vdd} {t24} {vdd} {t24+100p} 0)
rg6 g6_s g6 500
vlo lo_s 0 0
rlo lo_s lo 500
vc3 c3_s 0 {vdd > 1.9 ? vdd : 0}
vc2 c2_s 0 {vdd < 1.7 || vdd > 1.9 ? 0 : vdd}
vc1 c1_s 0 {vdd > 1.9 ? vdd : 0}
vc0 c0_s 0 {vdd}
rc0 c0_s c0 500
rc1 c1_s c1 500
rc2 c2_s c2 500
rc3 c3_s c3 500

* PULSES
vr r_s 0 pwl(0 0
+ {t0+3n} 0 {t0+3n+100p} {vdd} {t0+3n+w0+1.2n} {vdd} {t0+3n+w0+1.3n} 0
+ {t1+3n} 0 {t1+3n+100p} {vdd} {t1+3n+w1+1.2n} {vdd} {t1+3n+w1+1.3n} 0
+ {t2+3n} 0 {t2+3n+100p} {vdd} {t2+3n+w2+1.2n} {vdd} {t2+3n+w2+1.3n} 0
+ {t3+3n} 0 {t3+3n+100p} {vdd} {t3+3n+w3+1.2n} {vdd} {t3+3n+w3+1.3n} 0
+ {t4+3n} 0 {t4+3n+100p} {vdd} {t4+3n+w4+1.2n} {vdd} {t4+3n+w4+1.3n} 0
+ {t5+3n} 0 {t5+3n+100p} {vdd} {t5+3n+w5+1.2n} {vdd} {t5+3n+w5+1.3n} 0
+ {t6+3n} 0 {t6+3n+100p} {vdd} {t6+3n+w6+1.2n} {vdd} {t6+3n+w6+1.3n} 0
+ {t7+3n} 0 {t7+3n+100p} {vdd} {t7+3n+w7+1.2n} {vdd} {t7+3n+w7+1.3n} 0
+ {t8+3n} 0 {t8+3n+100p} {vdd} {t8+3n+w8+1.2n} {vdd} {t8+3n+w8+1.3n} 0
+ {t9+3n} 0 {t9+3n+100p} {vdd} {t9+3n+w9+1.2n} {vdd} {t9+3n+w9+1.3n} 0
+ {t10+3n} 0 {t10+3n+100p} {vdd} {t10+3n+w10+1.2n} {vdd} {t10+3n+w10+1.3n} 0
+ {t11+3n} 0 {t11+3n+100p} {vdd} {t11+3n+w11+1.2n} {vdd} {t11+3n+w11+1.3n} 0
+ {t12+3n} 0 {t12+3n+100p} {vdd} {t12+3n+w12+1.2n} {vdd} {t12+3n+w12+1.3n} 0
+ {t13+3n} 0 {t13+3n+100p} {vdd} {t13+3n+w13+1.2n} {vdd} {t13+3n+w13+1.3n} 0
+ {t14+3n} 0 {t14+3n+100p} {vdd} {t14+3n+w14+1.2n} {vdd} {t14+3n+w14+1.3n} 0
+ {t15+3n} 0 {t15+3n+100p} {vdd} {t15+3n+w15+1.2n} {vdd} {t15+3n+w15+1.3n} 0
+ {t16+3n} 0 {t16+3n+100p} {vdd} {t16+3n+w16+1.2n} {vdd} {t16+3n+w16+1.3n} 0
+ {t17+3n} 0 {t17+3n+100p} {vdd} {t17+3n+w17+1.2n} {vdd} {t17+3n+w17+1.3n} 0
+ {t18+3n} 0 {t18+3n+100p} {vdd} {t18+3n+w18+1.2n} {vdd} {t18+3n+w18+1.3n} 0
+ {t19+3n} 0 {t19+3n+100p} {vdd} {t19+3n+w19+1.2n} {vdd} {t19+3n+w19+1.3n} 0
+ {t20+3n} 0 {t20+3n+100p} {vdd} {t20+3n+w20+1.2n} {vdd} {t20+3n+w20+1.3n} 0
+ {t21+3n} 0 {t21+3n+100p} {vdd} {t21+3n+w21+1.2n} {vdd} {t21+3n+w21+1.3n} 0
+ {t22+3n} 0 {t22+3n+100p} {vdd} {t22+3n+w22+1.2n} {vdd} {t22+3n+w22+1.3n} 0
+ {t23+3n} 0 {t23+3n+100p} {vdd} {t23+3n+w23+1.2n} {vdd} {t23+3n+w23+1.3n} 0
+ {t24+3n} 0 {t24+3n+100p} {vdd} {t24+3n+w24+1.2n} {vdd} {t24+3n+w24+1.3n} 0
+ {t25+3n} 0 {t25+3n+100p} {vdd} {t25+3n+w25+1.2n} {vdd} {t25+3n+w25+1.3n} 0
+ {t26+3n} 0 {t26+3n+100p} {vdd} {t26+3n+w26+1.2n} {vdd} {t26+3n+w26+1.3n} 0
+ {t27+3n} 0 {t27+3n+100p} {vdd} {t27+3n+w27+1.2n} {vdd} {t27+3n+w27+1.3n} 0
+ {t28+3n} 0 {t28+3n+100p} {vdd} {t28+3n+w28+1.2n} {vdd} {t28+3n+w28+1.3n} 0
+ {t29+3n} 0 {t29+3n+100p} {vdd} {t29+3n+w29+1.2n} {vdd} {t29+3n+w29+1.3n} 0
+ {t30+3n} 0 {t30+3n+100p} {vdd} {t30+3n+w30+1.2n} {vdd} {t30+3n+w30+1.3n} 0
+ {t31+3n} 0 {t31+3n+100p} {vdd} {t31+3n+w31+1.2n} {vdd} {t31+3n+w31+1.3n} 0)
rr r_s r_in 500
vf f_s 0 pwl(0 0
+ {t0+3n+w0} 0 {t0+3n+w0+100p} {vdd} {t0+3n+w0+1.2n} {vdd} {t0+3n+w0+1.3n} 0
+ {t1+3n+w1} 0 {t1+3n+w1+100p} {vdd} {t1+3n+w1+1.2n} {vdd} {t1+3n+w1+1.3n} 0
+ {t2+3n+w2} 0 {t2+3n+w2+100p} {vdd} {t2+3n+w2+1.2n} {vdd} {t2+3n+w2+1.3n} 0
+ {t3+3n+w3} 0 {t3+3n+w3+100p} {vdd} {t3+3n+w3+1.2n} {vdd} {t3+3n+w3+1.3n} 0
+ {t4+3n+w4} 0 {t4+3n+w4+100p} {vdd} {t4+3n+w4+1.2n} {vdd} {t4+3n+w4+1.3n} 0
+ {t5+3n+w5} 0 {t5+3n+w5+100p} {vdd} {t5+3n+w5+1.2n} {vdd} {t5+3n+w5+1.3n} 0
+ {t6+3n+w6} 0 {t6+3n+w6+100p} {vdd} {t6+3n+w6+1.2n} {vdd} {t6+3n+w6+1.3n} 0
+ {t7+3n+w7} 0 {t7+3n+w7+100p} {vdd} {t7+3n+w7+1.2n} {vdd} {t7+3n+w7+1.3n} 0
+ {t8+3n+w8} 0 {t8+3n+w8+100p} {vdd} {t8+3n+w8+1.2n} {vdd} {t8+3n+w8+1.3n} 0
+ {t9+3n+w9} 0 {t9+3n+w9+100p} {vdd} {t9+3n+w9+1.2n} {vdd} {t9+3n+w9+1.3n} 0
+ {t10+3n+w10} 0 {t10+3n+w10+100p} {vdd} {t10+3n+w10+1.2n} {vdd} {t10+3n+w10+1.3n} 0
+ {t11+3n+w11} 0 {t11+3n+w11+100p} {vdd} {t11+3n+w11+1.2n} {vdd} {t11+3n+w11+1.3n} 0
+ {t12+3n+w12} 0 {t12+3n+w12+100p} {vdd} {t12+3n+w12+1.2n} {vdd} {t12+3n+w12+1.3n} 0
+ {t13+3n+w13} 0 {t13+3n+w13+100p} {vdd} {t13+3n+w13+1.2n} {vdd} {t13+3n+w13+1.3n} 0
+ {t14+3n+w14} 0 {t14+3n+w14+100p} {vdd} {t14+3n+w14+1.2n} {vdd} {t14+3n+w14+1.3n} 0
+ {t15+3n+w15} 0 {t15+3n+w15+100p} {vdd} {t15+3n+w15+1.2n} {vdd} {t15+3n+w15+1.3n} 0
+ {t16+3n+w16} 0 {t16+3n+w16+100p} {vdd} {t16+3n+w16+1.2n} {vdd} {t16+3n+w16+1.3n} 0
+ {t17+3n+w17} 0 {t17+3n+w17+100p} {vdd} {t17+3n+w17+1.2n} {vdd} {t17+3n+w17+1.3n} 0
+ {t18+3n+w18} 0 {t18+3n+w18+100p} {vdd} {t18+3n+w18+1.2n} {vdd} {t18+3n+w18+1.3n} 0
+ {t19+3n+w19} 0 {t19+3n+w19+100p} {vdd} {t19+3n+w19+1.2n} {vdd} {t19+3n+w19+1.3n} 0
+ {t20+3n+w20} 0 {t20+3n+w20+100p} {vdd} {t20+3n+w20+1.2n} {vdd} {t20+3n+w20+1.3n} 0
+ {t21+3n+w21} 0 {t21+3n+w21+100p} {vdd} {t21+3n+w21+1.2n} {vdd} {t21+3n+w21+1.3n} 0
+ {t22+3n+w22} 0 {t22+3n+w22+100p} {vdd} {t22+3n+w22+1.2n} {vdd} {t22+3n+w22+1.3n} 0
+ {t23+3n+w23} 0 {t23+3n+w23+100p} {vdd} {t23+3n+w23+1.2n} {vdd} {t23+3n+w23+1.3n} 0
+ {t24+3n+w24} 0 {t24+3n+w24+100p} {vdd} {t24+3n+w24+1.2n} {vdd} {t24+3n+w24+1.3n} 0
+ {t25+3n+w25} 0 {t25+3n+w25+100p} {vdd} {t25+3n+w25+1.2n} {vdd} {t25+3n+w25+1.3n} 0
+ {t26+3n+w26} 0 {t26+3n+w26+100p} {vdd} {t26+3n+w26+1.2n} {vdd} {t26+3n+w26+1.3n} 0
+ {t27+3n+w27} 0 {t27+3n+w27+100p} {vdd} {t27+3n+w27+1.2n} {vdd} {t27+3n+w27+1.3n} 0
+ {t28+3n+w28} 0 {t28+3n+w28+100p} {vdd} {t28+3n+w28+1.2n} {vdd} {t28+3n+w28+1.3n} 0
+ {t29+3n+w29} 0 {t29+3n+w29+100p} {vdd} {t29+3n+w29+1.2n} {vdd} {t29+3n+w29+1.3n} 0
+ {t30+3n+w30} 0 {t30+3n+w30+100p} {vdd} {t30+3n+w30+1.2n} {vdd} {t30+3n+w30+1.3n} 0
+ {t31+3n+w31} 0 {t31+3n+w31+100p} {vdd} {t31+3n+w31+1.2n} {vdd} {t31+3n+w31+1.3n} 0)
rf f_s f_in 500
vclear clear_s 0 pwl(0 {vdd}
+ {t0+1n} {vdd} {t0+1.1n} 0 {t0+2n} 0 {t0+2.1n} {vdd} {t0+2.4n} {vdd} {t0+2.5n} 0 {t0+3n+w0+0.9n} 0 {t0+3n+w0+1n} {vdd}
+ {t1+1n} {vdd} {t1+1.1n} 0 {t1+2n} 0 {t1+2.1n} {vdd} {t1+2.4n} {vdd} {t1+2.5n} 0 {t1+3n+w1+0.9n} 0 {t1+3n+w1+1n} {vdd}
+ {t2+1n} {vdd} {t2+1.1n} 0 {t2+2n} 0 {t2+2.1n} {vdd} {t2+2.4n} {vdd} {t2+2.5n} 0 {t2+3n+w2+0.9n} 0 {t2+3n+w2+1n} {vdd}
+ {t3+1n} {vdd} {t3+1.1n} 0 {t3+2n} 0 {t3+2.1n} {vdd} {t3+2.4n} {vdd} {t3+2.5n} 0 {t3+3n+w3+0.9n} 0 {t3+3n+w3+1n} {vdd}
+ {t4+1n} {vdd} {t4+1.1n} 0 {t4+2n} 0 {t4+2.1n} {vdd} {t4+2.4n} {vdd} {t4+2.5n} 0 {t4+3n+w4+0.9n} 0 {t4+3n+w4+1n} {vdd}
+ {t5+1n} {vdd} {t5+1.1n} 0 {t5+2n} 0 {t5+2.1n} {vdd} {t5+2.4n} {vdd} {t5+2.5n} 0 {t5+3n+w5+0.9n} 0 {t5+3n+w5+1n} {vdd}
+ {t6+1n} {vdd} {t6+1.1n} 0 {t6+2n} 0 {t6+2.1n} {vdd} {t6+2.4n} {vdd} {t6+2.5n} 0 {t6+3n+w6+0.9n} 0 {t6+3n+w6+1n} {vdd}
+ {t7+1n} {vdd} {t7+1.1n} 0 {t7+2n} 0 {t7+2.1n} {vdd} {t7+2.4n} {vdd} {t7+2.5n} 0 {t7+3n+w7+0.9n} 0 {t7+3n+w7+1n} {vdd}
+ {t8+1n} {vdd} {t8+1.1n} 0 {t8+2n} 0 {t8+2.1n} {vdd} {t8+2.4n} {vdd} {t8+2.5n} 0 {t8+3n+w8+0.9n} 0 {t8+3n+w8+1n} {vdd}
+ {t9+1n} {vdd} {t9+1.1n} 0 {t9+2n} 0 {t9+2.1n} {vdd} {t9+2.4n} {vdd} {t9+2.5n} 0 {t9+3n+w9+0.9n} 0 {t9+3n+w9+1n} {vdd}
+ {t10+1n} {vdd} {t10+1.1n} 0 {t10+2n} 0 {t10+2.1n} {vdd} {t10+2.4n} {vdd} {t10+2.5n} 0 {t10+3n+w10+0.9n} 0 {t10+3n+w10+1n} {vdd}
+ {t11+1n} {vdd} {t11+1.1n} 0 {t11+2n} 0 {t11+2.1n} {vdd} {t11+2.4n} {vdd} {t11+2.5n} 0 {t11+3n+w11+0.9n} 0 {t11+3n+w11+1n} {vdd}
+ {t12+1n} {vdd} {t12+1.1n} 0 {t12+2n} 0 {t12+2.1n} {vdd} {t12+2.4n} {vdd} {t12+2.5n} 0 {t12+3n+w12+0.9n} 0 {t12+3n+w12+1n} {vdd}
+ {t13+1n} {vdd} {t13+1.1n} 0 {t13+2n} 0 {t13+2.1n} {vdd} {t13+2.4n} {vdd} {t13+2.5n} 0 {t13+3n+w13+0.9n} 0 {t13+3n+w13+1n} {vdd}
+ {t14+1n} {vdd} {t14+1.1n} 0 {t14+2n} 0 {t14+2.1n} {vdd} {t14+2.4n} {vdd} {t14+2.5n} 0 {t14+3n+w14+0.9n} 0 {t14+3n+w14+1n} {vdd}
+ {t15+1n} {vdd} {t15+1.1n} 0 {t15+2n} 0 {t15+2.1n} {vdd} {t15+2.4n} {vdd} {t15+2.5n} 0 {t15+3n+w15+0.9n} 0 {t15+3n+w15+1n} {vdd}
+ {t16+1n} {vdd} {t16+1.1n} 0 {t16+2n} 0 {t16+2.1n} {vdd} {t16+2.4n} {vdd} {t16+2.5n} 0 {t16+3n+w16+0.9n} 0 {t16+3n+w16+1n} {vdd}
+ {t17+1n} {vdd} {t17+1.1n} 0 {t17+2n} 0 {t17+2.1n} {vdd} {t17+2.4n} {vdd} {t17+2.5n} 0 {t17+3n+w17+0.9n} 0 {t17+3n+w17+1n} {vdd}
+ {t18+1n} {vdd} {t18+1.1n} 0 {t18+2n} 0 {t18+2.1n} {vdd} {t18+2.4n} {vdd} {t18+2.5n} 0 {t18+3n+w18+0.9n} 0 {t18+3n+w18+1n} {vdd}
+ {t19+1n} {vdd} {t19+1.1n} 0 {t19+2n} 0 {t19+2.1n} {vdd} {t19+2.4n} {vdd} {t19+2.5n} 0 {t19+3n+w19+0.9n} 0 {t19+3n+w19+1n} {vdd}
+ {t20+1n} {vdd} {t20+1.1n} 0 {t20+2n} 0 {t20+2.1n} {vdd} {t20+2.4n} {vdd} {t20+2.5n} 0 {t20+3n+w20+0.9n} 0 {t20+3n+w20+1n} {vdd}
+ {t21+1n} {vdd} {t21+1.1n} 0 {t21+2n} 0 {t21+2.1n} {vdd} {t21+2.4n} {vdd} {t21+2.5n} 0 {t21+3n+w21+0.9n} 0 {t21+3n+w21+1n} {vdd}
+ {t22+1n} {vdd} {t22+1.1n} 0 {t22+2n} 0 {t22+2.1n} {vdd} {t22+2.4n} {vdd} {t22+2.5n} 0 {t22+3n+w22+0.9n} 0 {t22+3n+w22+1n} {vdd}
+ {t23+1n} {vdd} {t23+1.1n} 0 {t23+2n} 0 {t23+2.1n} {vdd} {t23+2.4n} {vdd} {t23+2.5n} 0 {t23+3n+w23+0.9n} 0 {t23+3n+w23+1n} {vdd}
+ {t24+1n} {vdd} {t24+1.1n} 0 {t24+2n} 0 {t24+2.1n} {vdd} {t24+2.4n} {vdd} {t24+2.5n} 0 {t24+3n+w24+0.9n} 0 {t24+3n+w24+1n} {vdd}
+ {t25+1n} {vdd} {t25+1.1n} 0 {t25+2n} 0 {t25+2.1n} {vdd} {t25+2.4n} {vdd} {t25+2.5n} 0 {t25+3n+w25+0.9n} 0 {t25+3n+w25+1n} {vdd}
+ {t26+1n} {vdd} {t26+1.1n} 0 {t26+2n} 0 {t26+2.1n} {vdd} {t26+2.4n} {vdd} {t26+2.5n} 0 {t26+3n+w26+0.9n} 0 {t26+3n+w26+1n} {vdd}
+ {t27+1n} {vdd} {t27+1.1n} 0 {t27+2n} 0 {t27+2.1n} {vdd} {t27+2.4n} {vdd} {t27+2.5n} 0 {t27+3n+w27+0.9n} 0 {t27+3n+w27+1n} {vdd}
+ {t28+1n} {vdd} {t28+1.1n} 0 {t28+2n} 0 {t28+2.1n} {vdd} {t28+2.4n} {vdd} {t28+2.5n} 0 {t28+3n+w28+0.9n} 0 {t28+3n+w28+1n} {vdd}
+ {t29+1n} {vdd} {t29+1.1n} 0 {t29+2n} 0 {t29+2.1n} {vdd} {t29+2.4n} {vdd} {t29+2.5n} 0 {t29+3n+w29+0.9n} 0 {t29+3n+w29+1n} {vdd}
+ {t30+1n} {vdd} {t30+1.1n} 0 {t30+2n} 0 {t30+2.1n} {vdd} {t30+2.4n} {vdd} {t30+2.5n} 0 {t30+3n+w30+0.9n} 0 {t30+3n+w30+1n} {vdd}
+ {t31+1n} {vdd} {t31+1.1n} 0 {t31+2n} 0 {t31+2.1n} {vdd} {t31+2.4n} {vdd} {t31+2.5n} 0 {t31+3n+w31+0.9n} 0 {t31+3n+w31+1n} {vdd})
rclear clear_s clear 500
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst 500

* DEVICE UNDER TEST
xd vdda 0 ib rst 0 clear r_in f_in c3 c2 c1 c0 g7 g6 lo lo lo lo lo lo r_out f_out excess_delay
xlr r_out 0 0 vdda vdda nr sky130_fd_sc_hd__inv_1
xlf f_out 0 0 vdda vdda nf sky130_fd_sc_hd__inv_1
cw_r r_out 0 10f
cw_f f_out 0 10f

* Trapezoidal integration stopped on a time step too small at the first code change.
.option method=gear
.option klu
.tran 20p {t32}
.csparam vdd_c={vdd}
.csparam passes=32
.save v(r_in) v(f_in) v(r_out) v(f_out)

.control
run
let half = vdd_c/2
let missing = 0
let rf = vector(passes)

* DELAYS OF EACH PASS
let k = 1
while k <= passes
  let dr = 1
  let df = 1
  meas tran dr trig v(r_in) val=$&half rise=$&k targ v(r_out) val=$&half rise=$&k
  meas tran df trig v(f_in) val=$&half rise=$&k targ v(f_out) val=$&half rise=$&k
  if dr >= 1 or df >= 1
    let missing = missing + 1
  end
  let index = k - 1
  let rf[$&index] = (df - dr)*1e12
  let k = k + 1
end

* AVERAGE AND DIFFERENCE OF THE TWO ASSIGNMENTS
let cases = passes/2
let mean_rf = vector(cases)
let chain_rf = vector(cases)
let i = 0
while i < cases
  let mean_rf[$&i] = (rf[2*i] + rf[2*i+1])/2
  let chain_rf[$&i] = abs(rf[2*i] - rf[2*i+1])
  let first = rf[2*i]
  let second = rf[2*i+1]
  echo "case $&i: f minus r $&first and $&second ps"
  let i = i + 1
end
if missing > 0
  echo "missing_passes = $&missing"
else
  let rf_spread = vecmax(mean_rf) - vecmin(mean_rf)
  let rf_chain = vecmax(chain_rf)
  let rf_offset = mean(mean_rf)
  echo "rf_spread_ps = $&rf_spread"
  echo "rf_chain_ps = $&rf_chain"
  echo "rf_offset_ps = $&rf_offset"
end
quit
.endc
.end
