bias supply current in power-down

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* POWER-DOWN
vpd pd_src 0 {vddd}
rpd pd_src pd_in 500
xpdbuf pd_in 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2

xdut vdda vssa pd ib_ramp ib_line ib_ed bias

* LOADS
* The loads have their own copy of vdda, so that i(vdda) is the bias alone.
vload vload 0 {vdd}
xlr ib_ramp ib_ramp vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdr ib_ramp vload 50f
xll ib_line ib_line vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdl ib_line vload 50f
xle ib_ed ib_ed vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cde ib_ed vload 50f

.option method=gear
.tran 1n 1u

.meas tran i_supply avg i(vdda) from=0.8u to=1u
.meas tran i_pd_na param='-i_supply*1e9'
.end
