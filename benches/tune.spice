* neg_inductor tuning at 100 MHz over vtune

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vtune vtune 0 0

* PORT DRIVE
* As in the zin bench: an ideal current source through the fixture, with
* the current read at the pin.
iport 0 drive dc 0 ac 1
rfixture drive 0 1e12
cfixture drive fixture 1u
vport fixture port 0
xdut port vtune vdd vss neg_inductor

.control
* STEPS
* 12 steps from 0 to 3.3 V, so 13 points with both ends.
setplot const
let lneg_steps = vector(13)
let step = 0
while step le 12
  let vtune_step = 3.3*step/12
  alter vtune dc = $&vtune_step
  ac lin 1 100meg 100meg
  let lneg_nh = 1e9*abs(imag(v(port)/i(vport)))/(2*pi*real(frequency))
  echo "lneg_step{$&const.step}_nh = $&lneg_nh"
  let const.lneg_steps[const.step] = lneg_nh
  destroy all
  setplot const
  let step = step + 1
end

* RATIO
let lneg_ratio = vecmax(lneg_steps)/vecmin(lneg_steps)
echo "lneg_ratio = $&lneg_ratio"
.endc
.end
