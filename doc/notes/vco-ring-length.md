# Ring device length

The ring inverters were first drawn at 0.3 µm, twice the minimum length, to lower their flicker noise. Without any starving (vtop close to vdd) that ring reached only 780 MHz at tt in band 15, while the top band must reach about 1250 MHz. The ring inverters, keepers and stage 1 gating devices are therefore at 0.15 µm. Only the mirrors, the control device and the tail (0.35 µm to 1 µm) are long. Because of this, the ring's flicker noise must be taken from .noise of the actual devices when the jitter budget is checked.
