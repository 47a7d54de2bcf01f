* melclk centre-tapped coil
* Differential L of 5.0 nH and Q of 10 at 3.06 GHz, both halves scaled by coil_scale.
* The coil has no vss port, so the substrate resistances return to node 0.
.subckt coil gp gn ct
.param lhalf={1.6667n*coil_scale} rhalf={4.24*coil_scale} kcoil=0.5 cox=40f rsub=300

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
