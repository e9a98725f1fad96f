* Core bias against supply
.include ../../ip/ind_q10.spice
.include ../../ip/lna_core.spice

.options noinit

* supply, enable following it after 0.5 us with a 1 ns edge
vsupply vdd 0 1.8
benable en_drive 0 v = v(vdd) * min(max((time - 0.5u) / 1n, 0), 1)
renable en_drive en 1k

* core with its DC paths
rsource lg 0 50
xldeg deg 0 ind_q10 l=0.56n
xlout vdd load ind_q10 l=4n
vdrain load drain 0
xcore lg deg drain en vdd 0 lna_core

.control

* enable at low, nominal and high supply, and read the end of each run
foreach millivolts 1620 1800 1980
  let supply = $millivolts / 1000
  alter vsupply dc = $&supply
  save i(vdrain) i(vsupply) v(xcore.vbias) v(xcore.vcas) v(xcore.xstage.mid) @m.xcore.xstage.xm1.msky130_fd_pr__nfet_01v8[gm]
  tran 2n 5u
  let last = length(time) - 1
  let i_m1 = 1e3 * i(vdrain)[last]
  let gm_m1 = 1e3 * @m.xcore.xstage.xm1.msky130_fd_pr__nfet_01v8[gm][last]
  let vbias = v(xcore.vbias)[last]
  let vcas = v(xcore.vcas)[last]
  let m1_drain = v(xcore.xstage.mid)[last]
  let i_supply = -1e3 * i(vsupply)[last]
  echo "i_m1_ma_$millivolts = $&i_m1"
  echo "gm_m1_ms_$millivolts = $&gm_m1"
  echo "vbias_$millivolts = $&vbias"
  echo "vcas_$millivolts = $&vcas"
  echo "m1_drain_$millivolts = $&m1_drain"
  echo "i_supply_ma_$millivolts = $&i_supply"
  destroy all
end
.endc
.end
