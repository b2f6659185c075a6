# PFD reset width

The first reset chain used two inverters at 0.3 µm length and gave up and dn pulses of 400 ps at tt, and more at ss_hot. The chain now uses minimum-length inverters. The pulse is 314 ps at tt, 420 ps at ss_hot and 249 ps at ff_cold. A wider pulse costs no accuracy, because the up and down currents match within 0.3 %, but it adds pump noise, so keep the chain short.
