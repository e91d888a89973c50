# Finger width of the drawn op-amp devices

The first opamp1 layout split several devices into narrower fingers to interdigitate them, for
example each 9/0.5 output driver into four 2.25 um fingers and each 10/1 CMFB device into four
2.5 um fingers. LVS passed, because netgen drops nf and adds the widths of parallel fingers. The
SKY130 models are binned by W and L, though, so a 2.25 um finger is simulated with other model
parameters than the schematic's 9 um device, and the extracted op-amp would no longer be the
circuit that was designed.

Every device now keeps the schematic's finger count and finger width. Pairs with one finger a
side (output drivers, CMFB pair, cascodes) are drawn as mirrored single fingers with dummies,
and only devices with several fingers are interdigitated.
