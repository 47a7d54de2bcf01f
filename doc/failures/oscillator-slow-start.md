# Oscillator took over 250 ns to start

The centre-tap bias string ran at 50 µA and had to charge about 6 pF of tank and decoupling capacitance before the pair reached its bias point, so oscillation began late.

Fix: the string current was raised to 150 µA and the decoupling capacitor was set to 1 pF. Start-up from en is now 127 ns at tt.
