# Varactor could not tune the upper half of the window

The first varactor had its gate coupled to the tank and its source and drain on vctrl, with the body on vss. Body effect moved the inversion edge to a gate bias of about 0.9 + 1.17·(vctrl - 0.3) V, which lies above the supply once vctrl passes about 1.0 V, so the upper half of the pump window gave almost no tuning.

Fix: each varactor device now sits across the two sides of the tank, with its gate coupled from gp and its source and drain from gn (and a mirrored device the other way). The device sees twice the swing, which flattens its C-V curve, and the two sections with staggered gate bias cover the whole window. Found with the `osc` bench at tt.
