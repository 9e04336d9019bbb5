# Shaper differentiator pole taken from the wrong stage

Fitted to the shaper's output alone, the model gave tau1 = 1.36 us and K = 12.2 at tt, and with the shaper's input capacitor halved it gave tau1 = 0.90 us and K = 9.3. The stage 1 time constant cannot depend on that capacitor, so the parameters did not say what had changed.

Cause: K·s·tau1/((1 + s·tau1)(1 + s·tau2)(1 + s·tau3)) is unchanged when tau1 is swapped with tau2 and K is scaled by tau2/tau1. The output's step response fixes the three poles and the product K·tau1, but not which pole belongs to the differentiator, so each fit picked one of the three at random.

Fix: tau1 and the stage 1 gain are fitted first at the stage 1 output (o1), after the edge that its amplifier's bandwidth shapes, and K, tau2 and tau3 are then fitted to the output with tau1 held. With the input capacitor halved, K goes from 16.7 to 8.3 and the stage 1 gain from -1.03 to -0.51, while tau1 stays at 1.00 us.
