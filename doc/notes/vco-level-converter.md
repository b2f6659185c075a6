# Level converter missed edges

The first level converter on stage 1 was a plain cross-coupled pair: two NMOS pull-downs driven by a1 and b1 and two cross-coupled PMOS pull-ups. The ring node high level is vtop (about 1.4 V to 1.65 V), so the NMOS pull-downs had little overdrive against a fully on PMOS. At tt in band 0 the ring ran at about 430 MHz while outp toggled at about 260 MHz, because the converter flipped only on every second ring edge or so.

Each pull-up is now stacked with a PMOS gated by the same ring node (XPca, XPcb). As a1 rises, its own pull-up weakens, so the NMOS wins early and the other side is pulled up by a fully on stack. outp and outn now follow the ring at every band and corner. If you resize the converter, check that outp and a1 have the same frequency at band 0 and band 15 at ss_hot.
