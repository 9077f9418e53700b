* Error amplifier with its bias: main path, output node and Ft&Fc rest point

vsupply vin 0 {vdd}
vreference ref 0 {vref}
verror fb ref dc 0 ac 0
vvout vout 0 1.2
vhold out 0 {gate_low} ac 0
vgate_high gate_high 0 {gate_high}
xbias vin 0 vin ready ip_ota ip_cmp ip_sink ip_rst ip_shu1 ip_shu2 bias
xdut vin 0 vin ref fb out vout ip_ota ota

.control
set num_threads=1

* REST POINT
op
set gate_low = $&v(out)
set gate_high = $&v(gate_high)
echo "ota_rest $&v(xdut.nr) $&v(xdut.ps) $&v(xdut.da) $&v(xdut.dl) $&v(xdut.fr)"

* MAIN PATH
* Current into out, positive where it lifts the gate, against fb - ref.
dc verror -0.6 0.6 0.003
wrdata ota_current_low.txt i(vhold)
alter vhold dc = $gate_high
dc verror -0.6 0.6 0.003
wrdata ota_current_high.txt i(vhold)
alter vhold dc = $gate_low

* MAIN-PATH POLE
alter verror ac = 1
ac dec 20 100 100meg
let gain = abs(i(vhold))
meas ac gain_dc find gain at=1e3
let gain_pole = gain_dc / sqrt(2)
meas ac main_pole when gain=gain_pole fall=1
echo "ota_pole $&main_pole"
destroy

* OUTPUT NODE
alter verror ac = 0
alter vhold ac = 1
ac lin 1 1meg 1meg
let cout = abs(imag(i(vhold))) / (2 * pi * 1e6)
echo "ota_output $&cout"
.endc
