# Metal3 clearance around the MIM capacitors

Two rules near the cap_mim_m3_1 plates failed in opamp1's first cuts:

- capm.11 asks for 1.34 um from a MIM's capm to unrelated metal3. The generator's capm sits only
  0.2 um inside the bottom plate on one side (1.66 um on the other), so 1.0 um between plates left
  1.2 um from one cap's capm to its neighbour's plate. The plates are now 1.5 um apart.
- met3.3d asks for 0.4 um between metal3 wider than 3 um and unrelated metal3. Port spines at a
  1.2 um pitch came within 0.3 um of the small caps' plates. The six port spines now sit at a
  1.0 um pitch in the gap between the small caps, 0.8 um from either plate.
