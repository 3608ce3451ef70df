jiaseg driver_bias bench: the driver's constant-transconductance reference and a slice's gm

* The bias block at code 128 and the driver, as the macro wires them, with no signal: rf_in sits on
* the 50 ohm source and the gate bus on a 1 Mohm bleed behind the driver's coupling cap. A replica
* slice beside them takes vdrv on its gate and the driver's drain voltage on its drain, so it runs
* at a slice's operating point, and a 1 V ac source on its gate gives its gm. A replica load gives
* the rppd load's value at the corner. The operating point is taken at the corner's supply, then
* at 2.3 and 2.7 V at the corner's process and temperature.

.include $ROOT/spice/jiaseg_bias.spice
.include $ROOT/spice/jiaseg_driver.spice

vdd vdd 0 {vdd}
vdrvsup vdrvsup 0 {vdd}
itemp 0 temp_sense 1m
rtemp temp_sense 0 1k tc1=1m

* BIAS AT CODE 128
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 {vdd}
vd0b d0b 0 {vdd}
vd1b d1b 0 {vdd}
vd2b d2b 0 {vdd}
vd3b d3b 0 {vdd}
vd4b d4b 0 {vdd}
vd5b d5b 0 {vdd}
vd6b d6b 0 {vdd}
vd7b d7b 0 0
xbias vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b vg vdrv sense ref jiaseg_bias

* DRIVER
* On its own supply source, so that its current is read alone.
rsource rf_in 0 50
xdrv rf_in gbus vdrvsup 0 vdrv jiaseg_driver
rbleed gbus 0 1meg

* REPLICA SLICE AND LOAD
egate sgx 0 vdrv 0 1
vgate sgate sgx dc 0 ac 1
edrain sdx 0 xdrv.dout 0 1
vdmeas sdx sdrain 0
xslice sdrain sgate 0 0 sg13_hv_nmos w=288u l=0.45u ng=48
vload lplus 0 1
xload lplus 0 0 rppd w=20u l=8u

.control
op
let run_temp = 27 + (v(temp_sense) - 1) / 1m
echo "run_temp_c = $&run_temp"
* 0 stands for the corner's own supply
foreach setting 0 2.3 2.7
  set suffix = ""
  if $setting = 2.3
    alter vdd dc = 2.3
    alter vdrvsup dc = 2.3
    set suffix = "_2p3"
  end
  if $setting = 2.7
    alter vdd dc = 2.7
    alter vdrvsup dc = 2.7
    set suffix = "_2p7"
  end
  op
  let supply = v(vdd)
  let ref_ua = 1e6 * @n.xbias.xndrive.nsg13_hv_nmos[ids]
  let deg_ua = 1e6 * @n.xbias.xndeg.nsg13_hv_nmos[ids]
  let inj_ua = 1e6 * @n.xbias.xpinj.nsg13_hv_pmos[ids]
  let vdrv_v = v(vdrv)
  let dout_v = v(xdrv.dout)
  let driver_ma = -1e3 * i(vdrvsup)
  let load_ohm = 1 / abs(i(vload))
  let slice_ma = 1e3 * i(vdmeas)
  echo "run_vdd_v$suffix = $&supply"
  echo "ref_ua$suffix = $&ref_ua"
  echo "deg_ua$suffix = $&deg_ua"
  echo "inj_ua$suffix = $&inj_ua"
  echo "vdrv_v$suffix = $&vdrv_v"
  echo "dout_v$suffix = $&dout_v"
  echo "driver_ma$suffix = $&driver_ma"
  echo "slice_ma$suffix = $&slice_ma"
  echo "load_ohm$suffix = $&load_ohm"
  set load_value = "$&load_ohm"
  ac lin 1 10meg 10meg
  let slice_gm_ms = 1e3 * mag(i(vdmeas))
  let gm_r = 1e-3 * slice_gm_ms * $load_value
  echo "slice_gm_ms$suffix = $&slice_gm_ms"
  echo "gm_r$suffix = $&gm_r"
end
quit 0
.endc
.end
