DTC transfer of every code, one pair, flops set by the bench before each cycle
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias ib_line 0 5u

* STIMULUS
* A warm-up cycle at 10 ns holds code 0, then cycle k holds code k: r at 30 ns + k x 20 ns and f 1 ns
* later, through 500 ohm and kit buffers. The mux's first evaluation after the operating point is
* 24 ps slower than the same code one cycle later at typical, so no code is measured on it.
vr r_src 0 pwl(0 0 10.0000n 0 10.1000n {vddd} 12.0000n {vddd} 12.1000n 0 30.0000n 0 30.1000n {vddd} 32.0000n {vddd} 32.1000n 0 50.0000n 0 50.1000n {vddd} 52.0000n {vddd} 52.1000n 0 70.0000n 0 70.1000n {vddd} 72.0000n {vddd} 72.1000n 0 90.0000n 0 90.1000n {vddd} 92.0000n {vddd} 92.1000n 0 110.0000n 0 110.1000n {vddd} 112.0000n {vddd} 112.1000n 0 130.0000n 0 130.1000n {vddd} 132.0000n {vddd} 132.1000n 0 150.0000n 0 150.1000n {vddd} 152.0000n {vddd} 152.1000n 0 170.0000n 0 170.1000n {vddd} 172.0000n {vddd} 172.1000n 0 190.0000n 0 190.1000n {vddd} 192.0000n {vddd} 192.1000n 0 210.0000n 0 210.1000n {vddd} 212.0000n {vddd} 212.1000n 0 230.0000n 0 230.1000n {vddd} 232.0000n {vddd} 232.1000n 0 250.0000n 0 250.1000n {vddd} 252.0000n {vddd} 252.1000n 0 270.0000n 0 270.1000n {vddd} 272.0000n {vddd} 272.1000n 0 290.0000n 0 290.1000n {vddd} 292.0000n {vddd} 292.1000n 0 310.0000n 0 310.1000n {vddd} 312.0000n {vddd} 312.1000n 0 330.0000n 0 330.1000n {vddd} 332.0000n {vddd} 332.1000n 0 350.0000n 0 350.1000n {vddd} 352.0000n {vddd} 352.1000n 0)
vf f_src 0 pwl(0 0 11.0000n 0 11.1000n {vddd} 13.0000n {vddd} 13.1000n 0 31.0000n 0 31.1000n {vddd} 33.0000n {vddd} 33.1000n 0 51.0000n 0 51.1000n {vddd} 53.0000n {vddd} 53.1000n 0 71.0000n 0 71.1000n {vddd} 73.0000n {vddd} 73.1000n 0 91.0000n 0 91.1000n {vddd} 93.0000n {vddd} 93.1000n 0 111.0000n 0 111.1000n {vddd} 113.0000n {vddd} 113.1000n 0 131.0000n 0 131.1000n {vddd} 133.0000n {vddd} 133.1000n 0 151.0000n 0 151.1000n {vddd} 153.0000n {vddd} 153.1000n 0 171.0000n 0 171.1000n {vddd} 173.0000n {vddd} 173.1000n 0 191.0000n 0 191.1000n {vddd} 193.0000n {vddd} 193.1000n 0 211.0000n 0 211.1000n {vddd} 213.0000n {vddd} 213.1000n 0 231.0000n 0 231.1000n {vddd} 233.0000n {vddd} 233.1000n 0 251.0000n 0 251.1000n {vddd} 253.0000n {vddd} 253.1000n 0 271.0000n 0 271.1000n {vddd} 273.0000n {vddd} 273.1000n 0 291.0000n 0 291.1000n {vddd} 293.0000n {vddd} 293.1000n 0 311.0000n 0 311.1000n {vddd} 313.0000n {vddd} 313.1000n 0 331.0000n 0 331.1000n {vddd} 333.0000n {vddd} 333.1000n 0 351.0000n 0 351.1000n {vddd} 353.0000n {vddd} 353.1000n 0)
vrst rst_src 0 pwl(0 {vddd} 4n {vddd} 4.1n 0)
rr r_src r_a 500
rf f_src f_a 500
rrst rst_src rst_a 500
xbuf_r r_a 0 0 vddd vddd r_in sky130_fd_sc_hd__buf_2
xbuf_f f_a 0 0 vddd vddd f_in sky130_fd_sc_hd__buf_2
xbuf_rst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* CODE SETTING
* Before each cycle a switch of 200 ohm ties every flop's state node to its level for 1 ns: state j is
* low for j <= k and high above. The keeper holds it when the switch opens.
vforce force 0 pwl(0 0 5.0000n 0 5.0500n 1 6.0000n 1 6.0500n 0 25.0000n 0 25.0500n 1 26.0000n 1 26.0500n 0 45.0000n 0 45.0500n 1 46.0000n 1 46.0500n 0 65.0000n 0 65.0500n 1 66.0000n 1 66.0500n 0 85.0000n 0 85.0500n 1 86.0000n 1 86.0500n 0 105.0000n 0 105.0500n 1 106.0000n 1 106.0500n 0 125.0000n 0 125.0500n 1 126.0000n 1 126.0500n 0 145.0000n 0 145.0500n 1 146.0000n 1 146.0500n 0 165.0000n 0 165.0500n 1 166.0000n 1 166.0500n 0 185.0000n 0 185.0500n 1 186.0000n 1 186.0500n 0 205.0000n 0 205.0500n 1 206.0000n 1 206.0500n 0 225.0000n 0 225.0500n 1 226.0000n 1 226.0500n 0 245.0000n 0 245.0500n 1 246.0000n 1 246.0500n 0 265.0000n 0 265.0500n 1 266.0000n 1 266.0500n 0 285.0000n 0 285.0500n 1 286.0000n 1 286.0500n 0 305.0000n 0 305.0500n 1 306.0000n 1 306.0500n 0 325.0000n 0 325.0500n 1 326.0000n 1 326.0500n 0 345.0000n 0 345.0500n 1 346.0000n 1 346.0500n 0)
.model force_switch sw vt=0.5 vh=0.01 ron=200 roff=1e12
vlevel1 level1 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n 0 55.0000n 0 64.0000n 0 75.0000n 0 84.0000n 0 95.0000n 0 104.0000n 0 115.0000n 0 124.0000n 0 135.0000n 0 144.0000n 0 155.0000n 0 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce1 level1 xsampler.state1 force 0 force_switch
vlevel2 level2 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n 0 75.0000n 0 84.0000n 0 95.0000n 0 104.0000n 0 115.0000n 0 124.0000n 0 135.0000n 0 144.0000n 0 155.0000n 0 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce2 level2 xsampler.state2 force 0 force_switch
vlevel3 level3 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n 0 95.0000n 0 104.0000n 0 115.0000n 0 124.0000n 0 135.0000n 0 144.0000n 0 155.0000n 0 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce3 level3 xsampler.state3 force 0 force_switch
vlevel4 level4 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n 0 115.0000n 0 124.0000n 0 135.0000n 0 144.0000n 0 155.0000n 0 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce4 level4 xsampler.state4 force 0 force_switch
vlevel5 level5 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n 0 135.0000n 0 144.0000n 0 155.0000n 0 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce5 level5 xsampler.state5 force 0 force_switch
vlevel6 level6 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n 0 155.0000n 0 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce6 level6 xsampler.state6 force 0 force_switch
vlevel7 level7 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n 0 175.0000n 0 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce7 level7 xsampler.state7 force 0 force_switch
vlevel8 level8 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n 0 195.0000n 0 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce8 level8 xsampler.state8 force 0 force_switch
vlevel9 level9 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n 0 215.0000n 0 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce9 level9 xsampler.state9 force 0 force_switch
vlevel10 level10 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n 0 235.0000n 0 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce10 level10 xsampler.state10 force 0 force_switch
vlevel11 level11 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n {vdd} 235.0000n {vdd} 244.0000n 0 255.0000n 0 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce11 level11 xsampler.state11 force 0 force_switch
vlevel12 level12 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n {vdd} 235.0000n {vdd} 244.0000n {vdd} 255.0000n {vdd} 264.0000n 0 275.0000n 0 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce12 level12 xsampler.state12 force 0 force_switch
vlevel13 level13 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n {vdd} 235.0000n {vdd} 244.0000n {vdd} 255.0000n {vdd} 264.0000n {vdd} 275.0000n {vdd} 284.0000n 0 295.0000n 0 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce13 level13 xsampler.state13 force 0 force_switch
vlevel14 level14 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n {vdd} 235.0000n {vdd} 244.0000n {vdd} 255.0000n {vdd} 264.0000n {vdd} 275.0000n {vdd} 284.0000n {vdd} 295.0000n {vdd} 304.0000n 0 315.0000n 0 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce14 level14 xsampler.state14 force 0 force_switch
vlevel15 level15 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n {vdd} 235.0000n {vdd} 244.0000n {vdd} 255.0000n {vdd} 264.0000n {vdd} 275.0000n {vdd} 284.0000n {vdd} 295.0000n {vdd} 304.0000n {vdd} 315.0000n {vdd} 324.0000n 0 335.0000n 0 344.0000n 0 355.0000n 0)
sforce15 level15 xsampler.state15 force 0 force_switch
vlevel16 level16 0 pwl(0 {vdd} 24.0000n {vdd} 35.0000n {vdd} 44.0000n {vdd} 55.0000n {vdd} 64.0000n {vdd} 75.0000n {vdd} 84.0000n {vdd} 95.0000n {vdd} 104.0000n {vdd} 115.0000n {vdd} 124.0000n {vdd} 135.0000n {vdd} 144.0000n {vdd} 155.0000n {vdd} 164.0000n {vdd} 175.0000n {vdd} 184.0000n {vdd} 195.0000n {vdd} 204.0000n {vdd} 215.0000n {vdd} 224.0000n {vdd} 235.0000n {vdd} 244.0000n {vdd} 255.0000n {vdd} 264.0000n {vdd} 275.0000n {vdd} 284.0000n {vdd} 295.0000n {vdd} 304.0000n {vdd} 315.0000n {vdd} 324.0000n {vdd} 335.0000n {vdd} 344.0000n 0 355.0000n 0)
sforce16 level16 xsampler.state16 force 0 force_switch

* PAIR
xline vdda 0 ib_line rst 0 clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out delay_array
xsampler vdda 0 rst r_in f_in r_out f_out clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ line_end replica_in replica_out therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 done tdc_sampler

* LOADS
xload_r r_out 0 0 vdda vdda r_load sky130_fd_sc_hd__buf_2
xload_f f_out 0 0 vdda vdda f_load sky130_fd_sc_hd__buf_2
cw_r_out r_out 0 10f
cw_f_out f_out 0 10f
cw_done done 0 10f
cw_therm1 therm1 0 10f
cw_therm2 therm2 0 10f
cw_therm3 therm3 0 10f
cw_therm4 therm4 0 10f
cw_therm5 therm5 0 10f
cw_therm6 therm6 0 10f
cw_therm7 therm7 0 10f
cw_therm8 therm8 0 10f
cw_therm9 therm9 0 10f
cw_therm10 therm10 0 10f
cw_therm11 therm11 0 10f
cw_therm12 therm12 0 10f
cw_therm13 therm13 0 10f
cw_therm14 therm14 0 10f
cw_therm15 therm15 0 10f
cw_therm16 therm16 0 10f

.tran 20p 370n

* LAUNCH TO MUX OUTPUT
.meas tran dtc_d0 trig v(line_in) val='vdd/2' rise=1 td=29.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=29.500n
.meas tran dtc_d1 trig v(line_in) val='vdd/2' rise=1 td=49.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=49.500n
.meas tran dtc_d2 trig v(line_in) val='vdd/2' rise=1 td=69.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=69.500n
.meas tran dtc_d3 trig v(line_in) val='vdd/2' rise=1 td=89.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=89.500n
.meas tran dtc_d4 trig v(line_in) val='vdd/2' rise=1 td=109.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=109.500n
.meas tran dtc_d5 trig v(line_in) val='vdd/2' rise=1 td=129.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=129.500n
.meas tran dtc_d6 trig v(line_in) val='vdd/2' rise=1 td=149.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=149.500n
.meas tran dtc_d7 trig v(line_in) val='vdd/2' rise=1 td=169.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=169.500n
.meas tran dtc_d8 trig v(line_in) val='vdd/2' rise=1 td=189.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=189.500n
.meas tran dtc_d9 trig v(line_in) val='vdd/2' rise=1 td=209.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=209.500n
.meas tran dtc_d10 trig v(line_in) val='vdd/2' rise=1 td=229.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=229.500n
.meas tran dtc_d11 trig v(line_in) val='vdd/2' rise=1 td=249.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=249.500n
.meas tran dtc_d12 trig v(line_in) val='vdd/2' rise=1 td=269.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=269.500n
.meas tran dtc_d13 trig v(line_in) val='vdd/2' rise=1 td=289.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=289.500n
.meas tran dtc_d14 trig v(line_in) val='vdd/2' rise=1 td=309.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=309.500n
.meas tran dtc_d15 trig v(line_in) val='vdd/2' rise=1 td=329.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=329.500n
.meas tran dtc_d16 trig v(line_in) val='vdd/2' rise=1 td=349.500n targ v(xsampler.mux_out) val='vdd/2' rise=1 td=349.500n
.meas tran full_scale_ps param='(dtc_d16-dtc_d0)*1e12'
.end
