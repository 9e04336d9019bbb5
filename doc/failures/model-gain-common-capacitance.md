# Charge amplifier gain fitted with the sensor capacitance of one input

The model bench gave the charge amplifier's open-loop gain as A = 39,200 at tt, and a loop crossover with the sensor of 5.1 MHz, where the stability bench's probe finds 3.9 MHz.

Cause: A is fitted from two equal charges, one into the bare inputs and one with the sensor joined, as A = C_added / (q/v_sensor - q/v_bare). The loaded step puts its charge into both inputs at once, so both virtual grounds move together and the 14 pF between the grids carries almost nothing. The sensor then adds its 1 nF in series with 10 pF (9.90 pF) at each input, while the fit divided by the 23.25 pF that it adds at one input with the other held. A came out 23.25/9.90 = 2.35 times too high, and the model's charge deficit and crosstalk 2.35 times too low. The 27 fC peak moved by only about 0.2%, which the agreement row cannot see.

Fix: the fit divides by the capacitance that the joined step adds (9.90 pF, solved from the sensor model with both inputs moved by the same voltage). A test runs the model bench's own charge amplifier deck with ideal amplifiers of A = 16,700 and Cf = 500 fF and must read both back. At tt the fit now gives A = 16,700, and a direct reading of the input in the same deck agrees: 27 fC into in_c alone with the sensor joined moves in_c by -3.09 uV for a 52.7 mV step, which is A = 17,000.
