.subckt jiaseg_driver rf_in gbus vdd vss vdrv

* SLICES
* Every slice stays on in every seg_sel setting. With two segments the bus capacitance halves,
* so the full driver gives the two-segment chain about 4 dB more gain than switching half the
* slices off, which measured a PAE ratio of 0.24 against 0.77 at tt (doc/attempts).
* The input is a capacitive divider. Two 1.35 pF squares a slice, six times its gate, pass 0.4 dB
* more of the source's swing to the gate than one, which lets the driver run at a lower gm for the
* same chain gain (p1db attempt 10).
xci0a rf_in gi0 cap_cmim w=30u l=30u                 ; 1.35 pF
xci0b rf_in gi0 cap_cmim w=30u l=30u                 ; 1.35 pF
xrg0 vdrv gi0 vss rppd w=0.5u l=10u                 ; 5 kohm, the gate settles in about 16 ns after a drive step
xm0 dout gi0 vsl vss sg13_hv_nmos w=240u l=0.45u ng=40   ; 20x the bias reference's diode, 1.0 to 2.3 mA idle over the corners
xrl0 vdl dout vss rppd w=20u l=8u                    ; 107 ohm, four give 26.9 ohm and 27.4 ohm with the wiring, so gm times load holds at the lower gm

xci1a rf_in gi1 cap_cmim w=30u l=30u
xci1b rf_in gi1 cap_cmim w=30u l=30u
xrg1 vdrv gi1 vss rppd w=0.5u l=10u
xm1 dout gi1 vsl vss sg13_hv_nmos w=240u l=0.45u ng=40
xrl1 vdl dout vss rppd w=20u l=8u

xci2a rf_in gi2 cap_cmim w=30u l=30u
xci2b rf_in gi2 cap_cmim w=30u l=30u
xrg2 vdrv gi2 vss rppd w=0.5u l=10u
xm2 dout gi2 vsl vss sg13_hv_nmos w=240u l=0.45u ng=40
xrl2 vdl dout vss rppd w=20u l=8u

xci3a rf_in gi3 cap_cmim w=30u l=30u
xci3b rf_in gi3 cap_cmim w=30u l=30u
xrg3 vdrv gi3 vss rppd w=0.5u l=10u
xm3 dout gi3 vsl vss sg13_hv_nmos w=240u l=0.45u ng=40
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
