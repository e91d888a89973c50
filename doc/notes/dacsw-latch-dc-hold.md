# Holding the retimed DAC units at an operating point

The retimed dacsw takes sel into a master-slave latch on ckd. The operating-point decks (the
model's loop run, the dc bench's switch deck, the integrator and switch-resistance decks) hold the
clocks still, and every unit must sit in a chosen state, for example code 4 (four DAC units on the
positive reference) in the loop run.

## What was seen

A latch with both clocks held has three DC solutions: either state, and the metastable point with
q and qb near mid-supply. With `.nodeset` on q and qb the operating point came out right at tt in a
first try, but when ngspice fell back to gmin stepping the nodesets were dropped, and some units
settled at the metastable point. Their switches then conducted on both sides, and the loop run read
a DAC current far from any code.

## Fix

Each unit's slave outputs are tied by 1 kOhm resistors to the rails of the state that the deck asks
for (`latch_hold()` in moodsm/blocks.py, `rhold_*` in the decks). In that state both resistors carry
no current, so they do not move the operating point. In any other solution they pull the latch back.
The loop run prints each unit's q (`state{dac}_{unit}`) and refuses a run in which a unit is not in
the state that was asked for.
