* MAXIMUM INPUT POWER
* The datasheet's maximum input power (available power of the 50 ohm source, dBm). It lies at or
* above the four-segment 1 dB compression drive of every corner, so every device-stress row is held
* at a drive the part may see at any corner (isolation bench). The highest compression drive is
* ff_hot's, about 13.2 dBm: 13 dBm compressed it 0.84 dB and 14 dBm 1.78 dB (isolation bench, p1db
* attempt 9).
.csparam max_input_dbm=14

* REFERENCE RUN
* 1 runs the RF steps at reltol 1e-4 and trtol 1, with steps of up to 2.5 ps in the small-signal
* step and 7.5 ps after it, half the usual (signoff sim ... --at reference_run=1), for a record of
* the benches' own integration error.
.param reference_run=0
.csparam reference_steps={reference_run}

* STEPPED DRIVE
* Forty sines in series between drive and ground. Each is armed while the run is paused and starts
* on a whole cycle with its step's increment, so the drive changes amplitude without a phase step.
vrf0 drive stack1 sin(0 0 2.45g 0)
vrf1 stack1 stack2 sin(0 0 2.45g 0)
vrf2 stack2 stack3 sin(0 0 2.45g 0)
vrf3 stack3 stack4 sin(0 0 2.45g 0)
vrf4 stack4 stack5 sin(0 0 2.45g 0)
vrf5 stack5 stack6 sin(0 0 2.45g 0)
vrf6 stack6 stack7 sin(0 0 2.45g 0)
vrf7 stack7 stack8 sin(0 0 2.45g 0)
vrf8 stack8 stack9 sin(0 0 2.45g 0)
vrf9 stack9 stack10 sin(0 0 2.45g 0)
vrf10 stack10 stack11 sin(0 0 2.45g 0)
vrf11 stack11 stack12 sin(0 0 2.45g 0)
vrf12 stack12 stack13 sin(0 0 2.45g 0)
vrf13 stack13 stack14 sin(0 0 2.45g 0)
vrf14 stack14 stack15 sin(0 0 2.45g 0)
vrf15 stack15 stack16 sin(0 0 2.45g 0)
vrf16 stack16 stack17 sin(0 0 2.45g 0)
vrf17 stack17 stack18 sin(0 0 2.45g 0)
vrf18 stack18 stack19 sin(0 0 2.45g 0)
vrf19 stack19 stack20 sin(0 0 2.45g 0)
vrf20 stack20 stack21 sin(0 0 2.45g 0)
vrf21 stack21 stack22 sin(0 0 2.45g 0)
vrf22 stack22 stack23 sin(0 0 2.45g 0)
vrf23 stack23 stack24 sin(0 0 2.45g 0)
vrf24 stack24 stack25 sin(0 0 2.45g 0)
vrf25 stack25 stack26 sin(0 0 2.45g 0)
vrf26 stack26 stack27 sin(0 0 2.45g 0)
vrf27 stack27 stack28 sin(0 0 2.45g 0)
vrf28 stack28 stack29 sin(0 0 2.45g 0)
vrf29 stack29 stack30 sin(0 0 2.45g 0)
vrf30 stack30 stack31 sin(0 0 2.45g 0)
vrf31 stack31 stack32 sin(0 0 2.45g 0)
vrf32 stack32 stack33 sin(0 0 2.45g 0)
vrf33 stack33 stack34 sin(0 0 2.45g 0)
vrf34 stack34 stack35 sin(0 0 2.45g 0)
vrf35 stack35 stack36 sin(0 0 2.45g 0)
vrf36 stack36 stack37 sin(0 0 2.45g 0)
vrf37 stack37 stack38 sin(0 0 2.45g 0)
vrf38 stack38 stack39 sin(0 0 2.45g 0)
vrf39 stack39 0 sin(0 0 2.45g 0)
