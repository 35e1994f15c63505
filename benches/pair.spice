* inverter_pair trip points, transconductance, gain and input capacitance

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CASCODE BIAS
* The block's own vcn and vcp branches, on a supply of their own so that
* idd_ma is the pair's current alone.
vdd_bias vdd_bias 0 {vdd}
xbias vcn vcn_source vcp vcp_source vdd_bias vss cascode_bias

* HELD INPUTS AND OUTPUTS
vinput1 gate1 0 dc 0 ac 0
voutput1 tank 0 dc 0 ac 0
vinput2 gate2 0 dc 0 ac 0
voutput2 port 0 dc 0 ac 0

xdut gate1 tank gate2 port vcn vcp source_n1 source_p1 vdd vss inverter_pair

.control
* TRIP POINTS
* Each pass holds the output at the last estimate and takes the input where
* the output current crosses zero, so the error falls by the DC gain a pass.
foreach stage 1 2
  let guess = @vdd[dc]/2
  alter voutput$stage dc = $&guess
  repeat 3
    let top = @vdd[dc]
    let step = top/1000
    dc vinput$stage 0 $&top $&step
    let input = v(gate$stage)
    let current = i(voutput$stage)

    * first point past the crossing
    let after = mean(pos(current*current[0]))*length(current)
    if after lt 1
      let after = 1
    end
    if after gt length(current) - 1
      let after = length(current) - 1
    end
    let before = after - 1

    let low = current[$&before]
    let high = current[$&after]
    let trip = input[$&before] + (input[$&after] - input[$&before])*low/(low - high)
    if trip lt 0
      let trip = 0
    end
    if trip gt top
      let trip = top
    end
    alter voutput$stage dc = $&trip
  end
  alter vinput$stage dc = $&trip
end

* SMALL SIGNAL AT THE TRIP POINTS
* The held output takes in -g_m times the input from an inverting stage, so
* g_m carries a minus sign and a non-inverting stage prints a negative g_m.
foreach stage 1 2
  alter voutput$stage acmag = 1
  ac lin 1 1k 1k
  alter voutput$stage acmag = 0
  let conductance = -real(i(voutput$stage))
  set output_run = $curplot

  alter vinput$stage acmag = 1
  ac lin 1 1k 1k
  let gm{$stage}_ms = -real(i(voutput$stage))*1e3
  let gain{$stage} = -real(i(voutput$stage))/{$output_run}.conductance
  print gm{$stage}_ms gain{$stage}

  ac lin 1 100meg 100meg
  alter vinput$stage acmag = 0
  let trip{$stage}_v = @vinput{$stage}[dc]
  let cin{$stage}_ff = 1e15*real(imag(-i(vinput$stage))/(2*pi*frequency))
  print trip{$stage}_v cin{$stage}_ff
end

* SUPPLY CURRENT
op
let idd_ma = -1e3*i(vdd)
print idd_ma
.endc
.end
