# Varactor curve leaves the window with high resistors at ff

At the crossing of ff transistors with high resistors and capacitors (-40 °C, 1.89 V), the fine range fell to 4.06 band steps and the reach above mid-rail to 0.37 step, and the smallest swing was 0.26 V (runs/osc-ff_rc_high.txt). The tails and the varactor bias string take their current from the constant-gm reference, which scales as 1/R², so with high resistors the string current drops, the varactor gate biases fall, and the tuning moves into the lower half of the pump window. With low resistors at ss the same current rises and the core takes 12.3 mW.

Fix: not made. The varactor gate biases should be set by a current that tracks the varactor threshold rather than the resistor.
