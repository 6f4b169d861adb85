* Main tap output mirror

.subckt mirror_main pp pn op on vdd vss

* Diode device p, gate fed through the split resistor
XMDP1 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 1 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP2 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 2 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP3 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 3 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP4 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 4 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP5 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 5 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP6 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 6 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP7 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 7 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDP8 pp diodep vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 8 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XRGP pp diodep vss rppd w=2u l=2u b=0 $ 290 ohm, 1.4/gm, flattest pp transfer, peaking under 0.5 dB

* Output device p
XMOP1 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 1 of 8, same as the diode units for a 1:1 ratio
XMOP2 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 2 of 8, same as the diode units for a 1:1 ratio
XMOP3 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 3 of 8, same as the diode units for a 1:1 ratio
XMOP4 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 4 of 8, same as the diode units for a 1:1 ratio
XMOP5 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 5 of 8, same as the diode units for a 1:1 ratio
XMOP6 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 6 of 8, same as the diode units for a 1:1 ratio
XMOP7 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 7 of 8, same as the diode units for a 1:1 ratio
XMOP8 op pp vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 8 of 8, same as the diode units for a 1:1 ratio

* Diode device n, gate fed through the split resistor
XMDN1 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 1 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN2 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 2 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN3 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 3 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN4 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 4 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN5 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 5 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN6 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 6 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN7 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 7 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XMDN8 pn dioden vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 8 of 8, gm/ID 6.9 for headroom, 47 um2 for 0.35% pair sigma
XRGN pn dioden vss rppd w=2u l=2u b=0 $ 290 ohm, 1.4/gm, flattest pp transfer, peaking under 0.5 dB

* Output device n
XMON1 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 1 of 8, same as the diode units for a 1:1 ratio
XMON2 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 2 of 8, same as the diode units for a 1:1 ratio
XMON3 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 3 of 8, same as the diode units for a 1:1 ratio
XMON4 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 4 of 8, same as the diode units for a 1:1 ratio
XMON5 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 5 of 8, same as the diode units for a 1:1 ratio
XMON6 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 6 of 8, same as the diode units for a 1:1 ratio
XMON7 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 7 of 8, same as the diode units for a 1:1 ratio
XMON8 on pn vdd vdd sg13_lv_pmos w=13u l=0.45u ng=4 $ unit 8 of 8, same as the diode units for a 1:1 ratio

.ends mirror_main
