# Static phase error from the switch drivers

With the replica servo in place the pump matched within 0.1% when idle, yet the detector and pump bench locked with the feedback edge 19 ps ahead of the reference at tt, 5 ps behind at ss and 15 ps ahead at ff, with no mismatch. Two mismatch samples at tt gave 19 and 27 ps against the 30 ps limit. The dn switch gate is pulled up through two 8 µm pfets in series and turned on about 30 ps after the up switch, so at zero phase offset the pump delivered net up charge and the loop moved the feedback edge early to cancel it.

Fix: the two series pfets of the dn driver were widened to 12 µm. Over ten mismatch samples the static error is now -23.8 to +1.0 ps at tt -0.7 to +23.5 ps at ss and -17.6 to +10.2 ps at ff (`runs/pfdcp-tt.txt`, `-ss.txt`, `-ff.txt`). The error still swings by about 25 ps between the corners, because the up driver pulls down through nfets and the dn driver pulls up through pfets, which move apart with process and temperature. A driver pair that switches both gates through the same device type is the cleaner fix.
