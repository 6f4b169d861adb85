* Side tap output mirror, 1:3

.subckt mirror_side pp pn op on vdd vss

* Diode device p, gate fed through the split resistor
XMDP1 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 1 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP2 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 2 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP3 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 3 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP4 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 4 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP5 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 5 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP6 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 6 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP7 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 7 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP8 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 8 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XRGP pp diodep vss rppd w=2u l=1u b=0 $ 170 ohm, pp flat with a third of the gate load and the side bandwidth equal to the main one

* Output device p
XMOP1 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ a third of a diode unit plus the 1.3% that one finger loses against four, for 1:3 in the simulated gain
XMOP2 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 2 of 8
XMOP3 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 3 of 8
XMOP4 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 4 of 8
XMOP5 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 5 of 8
XMOP6 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 6 of 8
XMOP7 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 7 of 8
XMOP8 op pp vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 8 of 8

* Diode device n, gate fed through the split resistor
XMDN1 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 1 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN2 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 2 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN3 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 3 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN4 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 4 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN5 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 5 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN6 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 6 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN7 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 7 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN8 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 8 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XRGN pn dioden vss rppd w=2u l=1u b=0 $ 170 ohm, pp flat with a third of the gate load and the side bandwidth equal to the main one

* Output device n
XMON1 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ a third of a diode unit plus the 1.3% that one finger loses against four, for 1:3 in the simulated gain
XMON2 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 2 of 8
XMON3 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 3 of 8
XMON4 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 4 of 8
XMON5 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 5 of 8
XMON6 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 6 of 8
XMON7 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 7 of 8
XMON8 on pn vdd vdd sg13_lv_pmos w=4.39u l=0.45u ng=1 $ unit 8 of 8

.ends mirror_side
