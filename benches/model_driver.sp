jiaseg model bench: driver block loaded by the stage, match and 50 ohm

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/drive.inc

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}

* DRIVER
rsource drive rf_in 50
xdrv rf_in gbus vdd 0 vdrv jiaseg_driver

* DRIVER BIAS
* A replica diode at the 120 uA that the bias block's driver mirror carries, in place of the
* bias block, so that the driver runs without a trim.
ibdrv vdd vdrv 120u
xdrvbias vdrv vdrv 0 0 sg13_hv_nmos w=24u l=0.45u ng=4
xcdrvbias vdrv 0 cap_cmim w=36.5u l=36.5u

* LOAD
* The stage with SEGMENTS on, biased by a diode as in the stage bench, then the match and 50 ohm.
.include $SIGNOFF_DIR/segments.inc
xps gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50
ibias vdd vg {11m / 40}
xbias vg vg 0 0 sg13_hv_nmos w=24u l=0.45u ng=4
xcbias vg 0 cap_cmim w=72u l=72u

.control
set root = "$ROOT"
save v(drive) v(gbus) v(rf_out) i(vdd)
set levels = ( -25 12 9 7 6 5 4 2 -2 -8 )
source $root/benches/model_steps.ngs
let idrive = -i(vdd)
wrdata block_sweep.txt v(drive) v(gbus) idrive
quit 0
.endc
.end
