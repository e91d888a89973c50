# moodsm

moodsm is a second-order continuous-time delta-sigma modulator for the precision ADC channel of a
SKY130 microcontroller. A 3-bit flash quantizer runs at 16 MHz over a 125 kHz band (OSR 64), and the
first feedback DAC is rotated by data-weighted averaging so that the mismatch of its seven unit
resistors is first-order shaped. The target is 78 dB SNDR at -3 dBFS with a 1.0 V differential full
scale, from a 1.62 to 1.98 V supply over -40 to 85 C.

```
 inp/inn --Rin--+--[int1]--+--R2--+--[int2 + Rz]--+--> 7 comparators --> SR latches --> dwa logic
                |          |      |               |      (ladder taps)               |    |    |
            DAC1 (rotated) |   DAC2 (thermometer) |                          sel1[6:0] sel2 dout[2:0]
                ^----------|------^---------------|--------------------------------+    |
                           +----------------------+-------------------------------------+
```

Both integrators are active-RC around a fully differential two-stage op-amp (PMOS-input folded
cascode, Miller-compensated second stage with a nulling resistor, resistive-sense CMFB). The
comparators decide on the rising clock edge, the logic registers on the falling edge, and both NRZ
DACs switch half a period later. The resistor Rz in series with C2 cancels that half-period delay.

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, builds the logic library for d_cosim, and runs the sine demo at tt |
| `make test` | Runs the unit tests, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs what it needs and calls `make test`.

## Sign-off

The project needs `signoff`, which runs the benches at the corners of
signoff/moodsm.limits.toml and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending, which CI prints. Each row there gives its measured figure or the
reason why there is none.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input, 0.5 V common mode, 1.0 V differential full scale |
| vrefp, vrefn | in | DAC and ladder references, 1.0 V and 0.0 V |
| clk | in | 16 MHz clock, 50 % duty |
| rst_n | in | Reset, active low. The DACs alternate codes 3 and 4 while it is held |
| dout2, dout1, dout0 | out | Output code k = 0 to 7, feedback level (2k - 7)/7 of full scale |
| vdd, vss | supply | 1.62 to 1.98 V |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf cells: bias, int1 (with opamp1), int2 (with opamp2), dacsw, ladder, comparator, clkgen |
| netlist/ | moodsm.spice, the hand-written modulator |
| rtl/ | dwa.sv, the rotation logic run in ngspice through d_cosim with Verilator |
| benches/ | ngspice decks and the dc and sine measurement scripts |
| moodsm/ | measurement code (sine fit, plain and charge-balanced means), with tests in tests/ |
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| doc/ | datasheet, design review table and design notes |

## CPU time

CPU_TIME
