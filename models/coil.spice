* melclk centre-tapped coil
* Differential L of 4.676 nH and Q of 10 at 3.06 GHz, both halves scaled by coil_scale.
* 4.676 nH centres the band map on 3.0 to 3.125 GHz with the drawn bank's wiring.
* The coil has no vss port, so the substrate resistances return to node 0.
.subckt coil gp gn ct
.param lhalf={1.5587n*coil_scale} rhalf={3.966*coil_scale} kcoil=0.5 cox=40f rsub=300

* halves
Lp gp xp {lhalf}
Rp xp ct {rhalf}
Rn ct xn {rhalf}
Ln xn gn {lhalf}
Kpn Lp Ln {kcoil}

* oxide and substrate
Cop gp sp {cox}
Rsp sp 0 {rsub}
Con gn sn {cox}
Rsn sn 0 {rsub}
.ends coil
