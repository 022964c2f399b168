* ==========================================================================
* plate_probe.sp           Boost plate below the supply, five switches
* ==========================================================================
*
* out follows, at each time point, the largest over the five switches of
* the supply less the top plate of the boost capacitor. The top plate is
* the n-well of the charge and top PMOS, so this is the forward bias that
* the charge PMOS's source junction at the supply sees. The probe drives
* only its own node.
*
* Pins: out, the supply, then the top plate of each switch.

.subckt plate_probe out supply p1 p2 p3 p4 p5
bdip out 0 V = max(max(max(v(supply) - v(p1), v(supply) - v(p2)),
+                      max(v(supply) - v(p3), v(supply) - v(p4))),
+                  v(supply) - v(p5))
.ends plate_probe
