preamp loop gain, by a voltage injected between the divider tap and the gates of the fb input

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vreference vref 0 dc {vdd/2}
ibias ibias vss dc 4u

xdut vdd vss vref vref vref ibias out preamp
cload out vss {cload}

.control
set num_threads=1
ac dec 20 10 100meg

* loop gain seen from the gates: the divider returns -t times what the gates are driven with
let loop = -v(xdut.fb) / v(xdut.fb_gate)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let margin = 180 + phase_at
let low_gain = loop_db[0]
echo "loop_gain_10hz_db = $&low_gain"
echo "crossover_hz = $&crossover"
echo "phase_margin_deg = $&margin"
.endc

.end
