* Pass device: drain current and gate capacitances against VSG

vsupply vin 0 {vdd}
vvout vout 0 1.2
vsg vin gate dc 0 ac 1
vready ready 0 {vdd}
vgood good 0 {vdd}
xdut vin 0 vout gate ready good pass

.control
set num_threads=1

op
set supply = $&v(vin)
destroy

* DRAIN CURRENT
dc vsg 0 $supply 0.01
wrdata pass_current.txt i(vvout)

* GATE CAPACITANCES
* The AC source moves the gate against VIN, so the current in vsg is the whole
* gate current and the current in vvout the share through Cc and the gate-drain
* capacitance.
foreach bias 0.0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3 3.6
  if $bias <= $supply
    alter vsg dc = $bias
    ac lin 1 1meg 1meg
    let total = abs(imag(i(vsg))) / (2 * pi * 1e6)
    let miller = abs(imag(i(vvout))) / (2 * pi * 1e6)
    echo "pass_capacitance $bias $&total $&miller"
    destroy
    alter vsg dc = 0
  end
end
.endc
