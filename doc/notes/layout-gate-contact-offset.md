# Gate contact offset of the kit's MOS generator

The first opamp1 layout tied its dummy gates and drew its gate stubs 0.205 to 0.435 um above the
diffusion, where the pfet_01v8_lvt generator puts its poly contact pad. Magic's drc(full) then gave
met1.2 spacing errors at the NMOS dummies. The nfet_01v8 generator centres its pad 0.275 um beyond
the diffusion, not 0.32 um as for the PMOS, so the added metal1 and the pad left slivers under the
spacing rule.

The script now takes the pad centre from the device type (0.275 um for nfet_01v8, 0.32 um for
pfet_01v8_lvt) and draws stubs, dummy ties and the track limits from it.
