* neg_inductor port impedance at both vtune ends

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vtune vtune 0 0

* PORT DRIVE
* The block would oscillate from a 50 Ohm source, so the port is driven by
* an ideal current source through the fixture. vport reads the current at
* the pin, and rfixture only gives the drive node a DC path.
iport 0 drive dc 0 ac 1
rfixture drive 0 1e12
cfixture drive fixture 1u
vport fixture port 0
xdut port vtune vdd vss neg_inductor

.control
* RESULTS ACROSS PLOTS
setplot const
let ends = 3.3*vector(2)
let lneg_ends = vector(2)
let flat_ends = vector(2)
let q_ends = vector(2)
set labels = ( vtune0 vtune3p3 )

* SWEEP AT EACH END
* 1 MHz points from 20 to 200 MHz: 100 MHz is point 80 and 50 MHz point 30.
foreach end 0 1
  let position = $end + 1
  set label = $labels[$&position]
  let vtune_end = const.ends[$end]
  alter vtune dc = $&vtune_end
  ac lin 181 20meg 200meg
  let z = v(port)/i(vport)
  let inductance = imag(z)/(2*pi*real(frequency))
  let q = abs(imag(z))/abs(real(z))

  let lneg_nh = 1e9*abs(inductance[80])
  let rneg_ohm = real(z[80])
  let q_min = vecmin(q[30,180])
  let flat_dev_pct = 100*vecmax(abs(inductance/inductance[80] - 1))
  echo "lneg_{$label}_nh = $&lneg_nh"
  echo "rneg_{$label}_ohm = $&rneg_ohm"
  echo "q_min_{$label} = $&q_min"
  echo "flat_dev_{$label}_pct = $&flat_dev_pct"

  let const.lneg_ends[$end] = lneg_nh
  let const.flat_ends[$end] = flat_dev_pct
  let const.q_ends[$end] = q_min
  destroy all
end

* WORST OVER THE ENDS
setplot const
let flat_dev_pct = vecmax(flat_ends)
let q_min = vecmin(q_ends)
let lneg_low_nh = vecmin(lneg_ends)
let lneg_high_nh = vecmax(lneg_ends)
echo "flat_dev_pct = $&flat_dev_pct"
echo "q_min = $&q_min"
echo "lneg_low_nh = $&lneg_low_nh"
echo "lneg_high_nh = $&lneg_high_nh"
.endc
.end
