jiaseg model bench: stage and match driven through the driver's output impedance

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/drive.inc

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}

* STAGE AND LOAD
.include $SIGNOFF_DIR/segments.inc
xps gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50

* GATE BIAS
* A diode-connected fortieth of the four segments at a fortieth of the 11 mA quiescent current,
* as in the stage bench, in place of the trimmed bias block.
ibias vdd vg {11m / 40}
xbias vg vg 0 0 sg13_hv_nmos w=24u l=0.45u ng=4
xcbias vg 0 cap_cmim w=72u l=72u

* GATE DRIVE
* The driver's output: its four 160 ohm loads in parallel and the 10 pF coupling cap.
rsource drive coupling 40
xcouple coupling gbus cap_cmim w=82u l=82u

.control
set root = "$ROOT"
save v(drive) v(gbus) v(rf_out) i(vpa)
set levels = ( -30 14 10 8 7 6 5 4 2 -2 -8 )
source $root/benches/model_steps.ngs
let istage = -i(vpa)
wrdata block_sweep.txt v(drive) v(gbus) v(rf_out) istage
quit 0
.endc
.end
