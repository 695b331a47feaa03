# Stage

The stage is not drawn yet. This page holds the rules for its later parts that came out of the design review, so that the cells are built to them.

## Input common mode

The differential input is specified at a common mode of 0.9 V ± 0.1 V. The sampling capacitors carry the input common mode into the amplify phase, where the references average 0.9 V, so an input common mode of 1.0 V moves the summing nodes down by 0.1 V × Ceq / (Ceq + CF + Cp), about 76 mV. VCMI and the amplifier's tail are chosen so that the tail stays in saturation at both ends of the range, and `settle` is run at both ends, including ss at −40 °C and 1.62 V.

## Timing after PHI1E falls

The selects X are due 25 ns after PHI1E falls. Of that time the comparator gets 15 ns from the falling edge to a settled latch output at ss, −40 °C and 1.62 V, and the DES with the select drivers gets 10 ns. A bench derives X from the extracted D outputs through a DES model that waits those 10 ns, around every threshold and at every corner.

## Switches of the feedback capacitor

The switches that connect CF to the output and to VCM pass about 0.9 V, where both devices of a transmission gate are nearly off at ss, −40 °C and 1.62 V. They are sized at that crossing, not at the 85 °C corner, and `settle` is run there after a conversion of the opposite residue.
