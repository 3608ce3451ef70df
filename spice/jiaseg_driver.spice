.subckt jiaseg_driver rf_in gbus vdd vss vdrv

* SLICES
* Every slice stays on in every seg_sel setting. With two segments the bus capacitance halves,
* so the full driver gives the two-segment chain about 4 dB more gain than switching half the
* slices off, which measured a PAE ratio of 0.24 against 0.77 at tt (doc/attempts).
* The input is a capacitive divider. Three 1.62 pF squares a slice, about nine times its gate,
* pass more of the source's swing to the gate than fewer, which lets the driver run at a lower gm
* for the same chain gain (p1db attempts 10 and 12).
* The slices are 288 um wide and the reference's xrdeg 12.6 um long, so that gm, and gm times load,
* stay where 240 um slices with a 10.5 um xrdeg had them, at 10% less current and so 10% less
* overdrive. At ss, 2.3 V, 105 C and bcs passives the loop still raises the current to follow the
* low rppd, but the slices then expand more before the stage compresses, which took P1dB there from
* 12.97 to 13.32 dBm (p1db attempt 12, rf bench).
xci0a rf_in gi0 cap_cmim w=32.9u l=32.9u             ; 1.62 pF
xci0b rf_in gi0 cap_cmim w=32.9u l=32.9u             ; 1.62 pF
xci0c rf_in gi0 cap_cmim w=32.9u l=32.9u             ; 1.62 pF
xrg0 vdrv gi0 vss rppd w=0.5u l=10u                 ; 5 kohm; 2.9 kohm cost 0.07 dB of gain and moved neither P1dB nor the settling bench
xm0 dout gi0 vsl vss sg13_hv_nmos w=288u l=0.45u ng=48   ; 24x the bias reference's diode, 0.87 to 2.14 mA idle over the corners
xrl0 vdl dout vss rppd w=20u l=8u                    ; 107 ohm, four give 26.9 ohm and 27.4 ohm with the wiring, so gm times load holds at the lower gm

xci1a rf_in gi1 cap_cmim w=32.9u l=32.9u
xci1b rf_in gi1 cap_cmim w=32.9u l=32.9u
xci1c rf_in gi1 cap_cmim w=32.9u l=32.9u
xrg1 vdrv gi1 vss rppd w=0.5u l=10u
xm1 dout gi1 vsl vss sg13_hv_nmos w=288u l=0.45u ng=48
xrl1 vdl dout vss rppd w=20u l=8u

xci2a rf_in gi2 cap_cmim w=32.9u l=32.9u
xci2b rf_in gi2 cap_cmim w=32.9u l=32.9u
xci2c rf_in gi2 cap_cmim w=32.9u l=32.9u
xrg2 vdrv gi2 vss rppd w=0.5u l=10u
xm2 dout gi2 vsl vss sg13_hv_nmos w=288u l=0.45u ng=48
xrl2 vdl dout vss rppd w=20u l=8u

xci3a rf_in gi3 cap_cmim w=32.9u l=32.9u
xci3b rf_in gi3 cap_cmim w=32.9u l=32.9u
xci3c rf_in gi3 cap_cmim w=32.9u l=32.9u
xrg3 vdrv gi3 vss rppd w=0.5u l=10u
xm3 dout gi3 vsl vss sg13_hv_nmos w=288u l=0.45u ng=48
xrl3 vdl dout vss rppd w=20u l=8u

* GATE CLAMPS
* At full drive a slice's gate swings below ground while its drain rises to vdd, which sets the
* slice's gate-drain stress. Each clamp starts to conduct from vss when its slice gate falls below
* about -0.15 V, where the slice is already off, and the charge it returns lifts the gate's mean.
* vcl sits below the clamps' threshold by what a diode at a small fraction of its threshold current
* gives, so the point of turn-on follows the threshold over the corners. At ss_hot and the maximum
* input power the clamps hold the gate's low point at -0.43 V against -0.95 V without them, and lift
* its mean from 0.82 V to 1.12 V (isolation bench, p1db attempt 7).
xpcl vcl vss vdd vdd sg13_hv_pmos w=0.5u l=25u       ; 0.6 to 1.5 uA: at 0.15 to 0.4 uA the operating point failed at ff, 2.3 V, 105 C
xncl vcl vcl vss vss sg13_hv_nmos w=480u l=0.45u ng=96   ; about 1/100 of its threshold current; four times the width for four times the current keeps vcl
xccl vcl vss cap_cmim w=52u l=52u                    ; 4 pF, holds vcl against the clamps' gate charge
xk0 gi0 vcl vss vss sg13_hv_nmos w=80u l=0.45u ng=16 ; 1/6 of the diode, under 0.3 uA and 2 mV on the gate feed at rest
xk1 gi1 vcl vss vss sg13_hv_nmos w=80u l=0.45u ng=16
xk2 gi2 vcl vss vss sg13_hv_nmos w=80u l=0.45u ng=16
xk3 gi3 vcl vss vss sg13_hv_nmos w=80u l=0.45u ng=16

* OUTPUT COUPLING
xcc dcap gbus cap_cmim w=104u l=104u                 ; 16 pF, 4 ohm at 2.45 GHz, small beside the 30 ohm pull-up

* WIRE ESTIMATES
* The paths that carry the slices' 25 to 30 mA at full drive, from the plan of the drawing: four
* slices in a row along the bus, the 16 pF cap at its end, 10 um of TopMetal1 and Metal5 for each.
* P1dB at ss_hot moves about 0.08 dB per ohm of pull-up, so the loads are sized with the wiring in
* the pull-up. Each estimate is a plain resistor with aluminium's temperature coefficient.
rwvdd vdd vdl 0.3 tc1=3.53m                       ; vdd rail along the row to the pin
rwdout dout dcap 0.2 tc1=3.53m                    ; drains to the coupling cap
rwvss vsl vss 0.2 tc1=3.53m                       ; sources to the vss rail
xwin rf_in vss cparasitic c=60f
xwout dout vss cparasitic c=90f
xwcl vcl vss cparasitic c=20f

.ends jiaseg_driver
