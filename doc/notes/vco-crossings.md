# Range at the corner crossings

The fixed part of the ring current is a copy of the bias block's output, which is 7.05 µA at ss with 1.71 V and -40 °C and 14.6 µA at ff with 1.71 V and 125 °C (see bias-temperature.md), against the ±25 % that the oscillator was first sized for. The ring frequency follows that current, so the two crossings pull the band range in opposite directions.

With a 16 kΩ source resistor on XNvi, the highest band reached only 749 MHz at the slow and cold crossing, so 800 MHz was not covered there, while the fast and hot crossing started at 499 MHz. A stronger control stage widens the range at the top without moving the bottom, because XNvi is nearly off at vctrl 0.5 V. The resistor is now about 11 kΩ (l = 10 µm) and the tail 570 µm wide. This raises the oscillator gain at tt to about 0.4 × f per volt, which you must use (not the planned 0.22) when you check the loop's peaking.

The results at both crossings are in the table of vco-design.md. Note that they still have little margin at the fast and hot crossing, where the bottom of band 0 sits just under 500 MHz.
