bare resistors behind the port, at two temperatures
.include ../../benches/common/port.spice

* series 50 ohm into an open output, and a shunt 50 ohm across the port
vseries src_series 0 dc 0 ac 1
xseries src_series in_series port
rseries in_series out_series 50
rseries_load out_series 0 1e12 noisy=0
vshunt src_shunt 0 dc 0 ac 1
xshunt src_shunt out_shunt port
rshunt out_shunt 0 50

.control
set wr_vecnames
set wr_singlescale
option temp=16.85
noise v(out_series) vseries lin 3 2.40e9 2.48e9
setplot noise1
wrdata series_290k.txt inoise_spectrum
setplot const
noise v(out_shunt) vshunt lin 3 2.40e9 2.48e9
setplot noise3
wrdata shunt_290k.txt inoise_spectrum
setplot const
option temp=125
noise v(out_series) vseries lin 3 2.40e9 2.48e9
setplot noise5
wrdata series_398k.txt inoise_spectrum
.endc
.end
