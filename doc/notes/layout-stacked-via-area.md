# Metal3 area at stacked via2 and via3

Each MIM plate is brought up on metal4 and dropped onto its metal2 track through a via3 and a
via2 at one point. The metal3 between them was only the 0.42 um square of the via3 enclosure
(0.18 um2), under the 0.24 um2 of met3.6, and Magic flagged every stack.

A 0.5 um square of metal3 is drawn at each stack.
