Delay line tap arrivals for one edge, the line alone with a sampler's load on every tap
.csparam vdd_c={vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* BIAS
* pd_a is low from the start, so the operating point begins with the bias settled.
vdda_bias vdda_bias 0 {vdd}
vpd pd_a 0 0
xbias vdda_bias 0 pd_a ib_ramp ib_line ib_ed bias
xload_ramp ib_ramp ib_ramp vdda_bias vdda_bias sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ed ib_ed ib_ed vdda_bias vdda_bias sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STIMULUS
* Two passes 25 ns apart. clear is released 0.5 ns before each edge and returns with its fall,
* as in the sampler, and the second pass is measured. Each pass lasts 18 ns, so that a line slowed
* by a mismatch draw of the bias still reaches tap16 within it.
vin in_src 0 pulse(0 {vddd} 2n 100p 100p 17.9n 25n)
rin in_src in_a 500
xbuf_in in_a 0 0 vddd vddd line_in sky130_fd_sc_hd__buf_2
vclear clear_src 0 pulse({vddd} 0 1.5n 100p 100p 18.4n 25n)
rclear clear_src clear_a 500
xbuf_clear clear_a 0 0 vddd vddd clear sky130_fd_sc_hd__buf_2
vrst rst 0 0
vreplica replica_in 0 0

* LINE
xline vdda 0 ib_line rst pd_a clear line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 line_end replica_in replica_out delay_array

* TAP LOADS
* The sampler's flop and mux inputs on each tap.
.subckt tap_load tap vdda vssa
xflop_p vdda tap vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflop_n vssa tap vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmux_n vssa tap vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tap_load
xload0 tap0 vdda 0 tap_load
xload1 tap1 vdda 0 tap_load
xload2 tap2 vdda 0 tap_load
xload3 tap3 vdda 0 tap_load
xload4 tap4 vdda 0 tap_load
xload5 tap5 vdda 0 tap_load
xload6 tap6 vdda 0 tap_load
xload7 tap7 vdda 0 tap_load
xload8 tap8 vdda 0 tap_load
xload9 tap9 vdda 0 tap_load
xload10 tap10 vdda 0 tap_load
xload11 tap11 vdda 0 tap_load
xload12 tap12 vdda 0 tap_load
xload13 tap13 vdda 0 tap_load
xload14 tap14 vdda 0 tap_load
xload15 tap15 vdda 0 tap_load
xload16 tap16 vdda 0 tap_load
xload_end line_end vdda 0 tap_load
xload_replica replica_out vdda 0 tap_load

.option klu
.tran 20p 52n

.control
run
let half = vdd_c / 2
let tap = 0
while tap <= 16
  meas tran tap_d$&tap trig v(line_in) val=$&half rise=2 targ v(tap$&tap) val=$&half rise=2
  let tap = tap + 1
end
meas tran line16 trig v(tap0) val=$&half rise=2 targ v(tap16) val=$&half rise=2
let delta_ps = line16 / 16 * 1e12
echo "delta_ps = $&delta_ps"
quit
.endc
.end
