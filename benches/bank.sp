* band bank bench
.param vdd=1.8
.param vcm=1.11
.param tank_frequency=3.06e9
.csparam supply={vdd}
.csparam drive={tank_frequency}

* feed the switch drivers, pull-downs and pull-ups
Vdd vdd 0 {vdd}

* Bias both gates at the coil's centre tap and drive them in antiphase. The core's replica string (vctb,
* M8 and M9 of vco_core) holds the centre tap at 1.11 V at tt, 1.22 V at ss and 1.02 V at ff, read from
* the operating point of the osc bench's bias cell and oscillator with en high and vctrl at mid-rail.
* The MIM plates block this level, so the tt value serves every corner.
Vp gp 0 dc {vcm} ac 0.5
Vn gn 0 dc {vcm} ac 0.5 180

* hold each code bit at 0 or vdd
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0

Xbank gp gn b0 b1 b2 b3 vdd 0 vco_bank

.control
set num_threads=1

* start the table with the supply of the bits and the drive frequency
echo "vdd $&supply" > bank_codes.txt
echo "frequency $&drive" >> bank_codes.txt

* step the code and read the differential admittance between the gates
let code = 0
while code < 16
  let level = supply * (code - 2 * floor(code / 2))
  alter vb0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb2 dc = $&level
  let level = supply * floor(code / 8)
  alter vb3 dc = $&level
  ac lin 1 $&drive $&drive
  let admittance = (i(vn) - i(vp)) / 2 / (v(gp) - v(gn))
  let capacitance = imag(admittance) / (2 * pi * real(frequency))
  let conductance = real(admittance)
  echo "$&code $&capacitance $&conductance" >> bank_codes.txt
  let code = code + 1
end
.endc
.end
