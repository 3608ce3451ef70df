jiaseg model bench: driver block loaded by the stage, match and 50 ohm

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/drive.inc

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}

* DRIVER
rsource drive rf_in 50
xdrv rf_in gbus vdd 0 vdrv jiaseg_driver

* LOAD
* The stage with the setting's segments on, then the match and 50 ohm.
.include $SIGNOFF_DIR/segments.inc
xps gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50

* BIAS
* The bias block in mission mode with the code that the macro's trim at 27 C found, held at the
* corner as in the macro, for V_G and vdrv.
.include $SIGNOFF_DIR/bias.inc

.control
setcs root = "$ROOT"
save v(drive) v(gbus) v(rf_out) i(vdd)
* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end
* No step between 2 dBm and the small-signal one: the steps at -2 and -8 dBm took 300 cycles
* and moved the model's P1dB error by at most 0.08 dB (hand runs at ss_hot and ff_cold).
set levels = ( -25 14 12 9 7 6 5 4 2 )
source $root/benches/model_steps.ngs
let idrive = -i(vdd)
wrdata block_sweep.txt v(drive) v(gbus) idrive
setplot $fine_plot
let idrive = -i(vdd)
wrdata block_small.txt v(drive) v(gbus) idrive
quit 0
.endc
.end
