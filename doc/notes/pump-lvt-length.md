# Low-vt PMOS length

The PDK has no pfet_01v8_lvt model below 0.35 µm length, and ngspice stops with "could not find a valid modelname" for shorter devices. Low-vt PMOS devices are therefore drawn at 0.35 µm or longer. The pump and DAC output switches use the standard pfet_01v8 at 0.15 µm instead, because a short switch has less gate charge and a faster edge, and the switch still conducts at vctrl 0.5 V since its source sits about 0.3 V above out.
