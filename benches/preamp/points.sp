preamp points: node voltages and branch currents of the operating point, for the datasheet

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
ibias ibias vss dc 4u

xdut vdd vss vref vref vref ibias out preamp
cload out vss {cload}

.control
set num_threads=1
op
let supply = -i(vsupply) * 1e6
echo "idd_ua = $&supply"
echo "v_out_v = $&v(out)"
echo "v_ibias_v = $&v(ibias)"
echo "v_sp_v = $&v(xdut.sp)"
echo "v_sf_v = $&v(xdut.sf)"
echo "v_tp_v = $&v(xdut.tp)"
echo "v_pc_v = $&v(xdut.pc)"
echo "v_x_v = $&v(xdut.x)"
echo "v_y_v = $&v(xdut.y)"
echo "v_o2_v = $&v(xdut.o2)"
echo "v_fb_v = $&v(xdut.fb)"
.endc

.end
