# Band overlap at ss_hot

With the first tail mirror (XPtd 20/0.5, XPtail 310/0.5) and a 25 fF fixed capacitor on each ring node, the least band overlap at ss_hot was 11 % (bands 14 and 15), just above the 10 % row. The tuning curves flattened above vctrl 0.9 V. XPtd needed about 0.85 V of gate drive at 1.71 V and 125 °C, so ptail sat near 0.86 V while the source of XNvi rose to about 0.8 V at vctrl 1.3 V. XNvi then ran in triode and the control gain collapsed.

XPtd was widened to 40/0.35 (XPtail in proportion), which lowers the diode's overdrive and lifts ptail by about 0.15 V, and the fixed node capacitor was raised to 34 fF, which shrinks the step from band 14 to band 15. The curves at ss_hot are now straight. With the source resistor of XNvi at 11 kΩ, the least overlap is 43 % at ss_hot, 64 % at tt and 75 % at ff_cold.

With a binary bank the top band step is always the largest, so the overlap of bands 14 and 15 was the one to watch. The bank is now decoded into equal steps of about 10 % (see Ring oscillator, section Sizing), and the least overlap can fall on any pair.
