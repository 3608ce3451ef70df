.subckt jiaseg_lmatch drain rf_out vdd_pa vss

* SHUNT COIL
* Lumped coil off the drawn core. Its DC resistance is that of a 4.7 nH square spiral on
* TopMetal2, three turns of 20 um at 3 um spacing and 355 um across: 3.47 mm or 173 squares at
* the kit's 0.011 ohm per square, with a TopMetal1 underpass, about 2.0 ohm at 27 C. It is held at
* 2.6 ohm, the winding at 105 C with aluminium's 0.4 %/K, so the hot corners are not flattered.
* The rest of the loss sits across the coil, sized for Q = 10.00 at 2.45 GHz.
* Q of this model: 1.1 at 0.1 GHz, 5.3 at 0.5 GHz, 8.7 at 1 GHz, 10.4 at 2 GHz, 10.0 at 2.45 GHz,
* 6.8 at 5 GHz, 3.7 at 10 GHz.
* The stability bench also runs the former series model (rwinding 7.2 ohm, rloss open) and takes
* the lesser mu of the two at each frequency.
lcoil vdd_pa coil 4.7n                       ; resonates about 0.9 pF at the drain
rwinding coil drain 2.6                      ; DC resistance of the winding, hot
rloss vdd_pa drain 1130.8                    ; (R^2 + X^2) / (X / 10 - R) with X = 72.35 ohm

* DC BLOCK
xcs drain rf_out cap_cmim w=100u l=100u      ; 15 pF, 4 ohm of reactance in series with the load

* PAD
xrbleed rf_out vss vss rppd w=0.5u l=3.8u    ; 2 kohm, holds the pad at 0 V and bounds S22 at 0.1 GHz, where mu peaks at 1/|S22|; costs 0.1 dB

* SUPPLY DECOUPLING
xcdec vdd_pa vss cap_cmim w=150u l=150u      ; 34 pF at the coil's supply end

.ends jiaseg_lmatch
