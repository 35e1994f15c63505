* neg_inductor supply current and bias at both vtune ends

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vtune vtune 0 0

* PORT
* The port rests on its own DC point behind the fixture, as in the other
* benches.
iport 0 drive dc 0
rfixture drive 0 1e12
cfixture drive fixture 1u
vport fixture port 0
xdut port vtune vdd vss neg_inductor

.control
* RESULTS ACROSS PLOTS
setplot const
let ends = 3.3*vector(2)
let idd_ends = vector(2)
set labels = ( vtune0 vtune3p3 )

* OPERATING POINT AT EACH END
* Inverter currents are the drain currents of the input PMOS from vdd.
* These probes need the schematic's device names, which extraction
* renumbers.
foreach end 0 1
  let position = $end + 1
  set label = $labels[$&position]
  let vtune_end = const.ends[$end]
  alter vtune dc = $&vtune_end
  op

  let idd_ma = -1e3*i(vdd)
  let gate1_bias_mv = 1e3*(v(xdut.gate1) - v(xdut.bias1))
  let gate2_bias_mv = 1e3*(v(xdut.gate2) - v(xdut.bias2))
  let tank_bias_mv = 1e3*(v(xdut.tank) - v(xdut.bref))
  let port_bias_mv = 1e3*(v(port) - v(xdut.bias2))
  let inverter1_ma = 1e3*abs(@m.xdut.x_pair.xm_p1.msky130_fd_pr__pfet_g5v0d10v5[id])
  let inverter2_ma = 1e3*abs(@m.xdut.x_pair.xm_p2.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "idd_{$label}_ma = $&idd_ma"
  echo "gate1_bias_{$label}_mv = $&gate1_bias_mv"
  echo "gate2_bias_{$label}_mv = $&gate2_bias_mv"
  echo "tank_bias_{$label}_mv = $&tank_bias_mv"
  echo "port_bias_{$label}_mv = $&port_bias_mv"
  echo "inverter1_{$label}_ma = $&inverter1_ma"
  echo "inverter2_{$label}_ma = $&inverter2_ma"

  let const.idd_ends[$end] = idd_ma
  destroy all
end

* WORSE END
setplot const
let idd_ma = vecmax(idd_ends)
echo "idd_ma = $&idd_ma"
.endc
.end
