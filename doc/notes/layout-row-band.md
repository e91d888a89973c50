# Row band narrower than its widest device

The upper fold-sink row of opamp1 was set up for the 9 um sink fingers, but the 13.09 um bias
diode MB2 sits in the same row. Its diffusion ran into the row's tap ring and gave licon, li and
mcon spacing errors. The band of each row is now the width of its widest device.
