v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* gigrx_ambient.sch    overload clamp and ambient-light servo
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 18540 0 18560 0 {lab=acquired}
N 18560 0 18560 300 {lab=acquired}
N -200 300 18560 300 {lab=acquired}
N 15620 30 15620 324 {lab=below}
N 15920 -30 15920 -324 {lab=below}
N 21120 40 21060 40 {lab=below}
N 21060 40 21060 324 {lab=below}
N 22260 -324 22260 324 {lab=below}
N 15920 -324 22260 -324 {lab=below}
N 15620 324 22260 324 {lab=below}
N 14420 -30 14420 -348 {lab=below_mirror}
N 15020 30 15020 348 {lab=below_mirror}
N 14980 0 14980 348 {lab=below_mirror}
N 15280 0 15280 348 {lab=below_mirror}
N 22280 -348 22280 348 {lab=below_mirror}
N 14420 -348 22280 -348 {lab=below_mirror}
N 14980 348 22280 348 {lab=below_mirror}
N 14720 -30 14720 -372 {lab=below_stage}
N 15320 30 15320 372 {lab=below_stage}
N 15580 0 15580 372 {lab=below_stage}
N 22300 -372 22300 372 {lab=below_stage}
N 14720 -372 22300 -372 {lab=below_stage}
N 15320 372 22300 372 {lab=below_stage}
N 14120 -30 14120 -396 {lab=below_tail}
N 14420 30 14420 396 {lab=below_tail}
N 14720 30 14720 396 {lab=below_tail}
N 22320 -396 22320 396 {lab=below_tail}
N 14120 -396 22320 -396 {lab=below_tail}
N 14420 396 22320 396 {lab=below_tail}
N 21120 -40 21100 -40 {lab=blank}
N 21100 -40 21100 -420 {lab=blank}
N 22340 -420 22340 420 {lab=blank}
N 21100 -420 22340 -420 {lab=blank}
N -200 420 22340 420 {lab=blank}
N 2320 -30 2320 -444 {lab=clamp_gate}
N 2620 30 2620 444 {lab=clamp_gate}
N 2920 30 2920 444 {lab=clamp_gate}
N 2880 0 2880 444 {lab=clamp_gate}
N 3180 0 3180 444 {lab=clamp_gate}
N 22360 -444 22360 444 {lab=clamp_gate}
N 2320 -444 22360 -444 {lab=clamp_gate}
N 2620 444 22360 444 {lab=clamp_gate}
N 1420 30 1420 468 {lab=clamp_sense}
N 2020 -30 2020 -468 {lab=clamp_sense}
N 1980 0 1980 468 {lab=clamp_sense}
N 2280 0 2280 468 {lab=clamp_sense}
N 22380 -468 22380 468 {lab=clamp_sense}
N 2020 -468 22380 -468 {lab=clamp_sense}
N 1420 468 22380 468 {lab=clamp_sense}
N 1120 30 1120 492 {lab=clamp_tail}
N 1420 -30 1420 -492 {lab=clamp_tail}
N 1720 -30 1720 -492 {lab=clamp_tail}
N 22400 -492 22400 492 {lab=clamp_tail}
N 1420 -492 22400 -492 {lab=clamp_tail}
N 1120 492 22400 492 {lab=clamp_tail}
N 11320 -30 11320 -516 {lab=down_fast}
N 11620 30 11620 516 {lab=down_fast}
N 22420 -516 22420 516 {lab=down_fast}
N 11320 -516 22420 -516 {lab=down_fast}
N 11620 516 22420 516 {lab=down_fast}
N 10120 -30 10120 -540 {lab=down_slow}
N 10420 30 10420 540 {lab=down_slow}
N 22440 -540 22440 540 {lab=down_slow}
N 10120 -540 22440 -540 {lab=down_slow}
N 10420 540 22440 540 {lab=down_slow}
N 11580 0 11580 564 {lab=fast}
N 21600 0 21620 0 {lab=fast}
N 21620 0 21620 564 {lab=fast}
N 11580 564 21620 564 {lab=fast}
N 10980 0 10980 588 {lab=fast_b}
N 21240 0 21260 0 {lab=fast_b}
N 21260 0 21260 588 {lab=fast_b}
N 21520 0 21500 0 {lab=fast_b}
N 21500 0 21500 588 {lab=fast_b}
N 10980 588 21500 588 {lab=fast_b}
N 20920 0 20940 0 {lab=forced}
N 20940 0 20940 612 {lab=forced}
N 21120 0 21080 0 {lab=forced}
N 21080 0 21080 612 {lab=forced}
N 20940 612 21080 612 {lab=forced}
N 20620 0 20640 0 {lab=forced_b}
N 20640 0 20640 636 {lab=forced_b}
N 20840 0 20820 0 {lab=forced_b}
N 20820 0 20820 636 {lab=forced_b}
N 20640 636 20820 636 {lab=forced_b}
N 9820 30 9820 660 {lab=hold}
N 10420 -30 10420 -660 {lab=hold}
N 11020 30 11020 660 {lab=hold}
N 11620 -30 11620 -660 {lab=hold}
N 11900 -30 11900 -660 {lab=hold}
N 12380 0 12380 660 {lab=hold}
N 22540 -660 22540 660 {lab=hold}
N 10420 -660 22540 -660 {lab=hold}
N 9820 660 22540 660 {lab=hold}
N 6120 30 6120 684 {lab=hold_below}
N 6420 -30 6420 -684 {lab=hold_below}
N 6700 -30 6700 -684 {lab=hold_below}
N 14380 0 14380 684 {lab=hold_below}
N 22560 -684 22560 684 {lab=hold_below}
N 6420 -684 22560 -684 {lab=hold_below}
N 6120 684 22560 684 {lab=hold_below}
N 5220 30 5220 708 {lab=hold_lock}
N 5520 -30 5520 -708 {lab=hold_lock}
N 5800 -30 5800 -708 {lab=hold_lock}
N 16680 0 16680 708 {lab=hold_lock}
N 22580 -708 22580 708 {lab=hold_lock}
N 5520 -708 22580 -708 {lab=hold_lock}
N 5220 708 22580 708 {lab=hold_lock}
N 4620 30 4620 732 {lab=hold_ref}
N 4920 -30 4920 -732 {lab=hold_ref}
N 7780 0 7780 732 {lab=hold_ref}
N 14680 0 14680 732 {lab=hold_ref}
N 16980 0 16980 732 {lab=hold_ref}
N 22600 -732 22600 732 {lab=hold_ref}
N 4920 -732 22600 -732 {lab=hold_ref}
N 4620 732 22600 732 {lab=hold_ref}
N 3720 30 3720 756 {lab=hold_servo}
N 4020 -30 4020 -756 {lab=hold_servo}
N 4300 -30 4300 -756 {lab=hold_servo}
N 7480 0 7480 756 {lab=hold_servo}
N 22620 -756 22620 756 {lab=hold_servo}
N 4020 -756 22620 -756 {lab=hold_servo}
N 3720 756 22620 756 {lab=hold_servo}
N 1680 0 1680 780 {lab=inr}
N 4880 0 4880 780 {lab=inr}
N -200 780 4880 780 {lab=inr}
N 17920 30 17920 804 {lab=lock}
N 18220 -30 18220 -804 {lab=lock}
N 18460 0 18440 0 {lab=lock}
N 18440 0 18440 804 {lab=lock}
N 22660 -804 22660 804 {lab=lock}
N 18220 -804 22660 -804 {lab=lock}
N 17920 804 22660 804 {lab=lock}
N 16720 -30 16720 -828 {lab=lock_mirror}
N 17320 30 17320 828 {lab=lock_mirror}
N 17280 0 17280 828 {lab=lock_mirror}
N 17580 0 17580 828 {lab=lock_mirror}
N 22680 -828 22680 828 {lab=lock_mirror}
N 16720 -828 22680 -828 {lab=lock_mirror}
N 17280 828 22680 828 {lab=lock_mirror}
N 17020 -30 17020 -852 {lab=lock_stage}
N 17620 30 17620 852 {lab=lock_stage}
N 17880 0 17880 852 {lab=lock_stage}
N 22700 -852 22700 852 {lab=lock_stage}
N 17020 -852 22700 -852 {lab=lock_stage}
N 17620 852 22700 852 {lab=lock_stage}
N 16420 -30 16420 -876 {lab=lock_tail}
N 16720 30 16720 876 {lab=lock_tail}
N 17020 30 17020 876 {lab=lock_tail}
N 22720 -876 22720 876 {lab=lock_tail}
N 16420 -876 22720 -876 {lab=lock_tail}
N 16720 876 22720 876 {lab=lock_tail}
N 7820 -30 7820 -900 {lab=lower}
N 8420 30 8420 900 {lab=lower}
N 8380 0 8380 900 {lab=lower}
N 8680 0 8680 900 {lab=lower}
N 22740 -900 22740 900 {lab=lower}
N 7820 -900 22740 -900 {lab=lower}
N 8380 900 22740 900 {lab=lower}
N 8720 30 8720 924 {lab=lower_n}
N 9020 -30 9020 -924 {lab=lower_n}
N 8980 0 8980 924 {lab=lower_n}
N 10080 0 10080 924 {lab=lower_n}
N 11280 0 11280 924 {lab=lower_n}
N 22760 -924 22760 924 {lab=lower_n}
N 9020 -924 22760 -924 {lab=lower_n}
N 8720 924 22760 924 {lab=lower_n}
N 580 0 580 948 {lab=nbias}
N 7180 0 7180 948 {lab=nbias}
N 14080 0 14080 948 {lab=nbias}
N 15880 0 15880 948 {lab=nbias}
N 16380 0 16380 948 {lab=nbias}
N 18180 0 18180 948 {lab=nbias}
N -200 948 18180 948 {lab=nbias}
N 0 -30 0 -972 {lab=out}
N 22800 -972 22800 972 {lab=out}
N 0 -972 22800 -972 {lab=out}
N -200 972 22800 972 {lab=out}
N 1380 0 1380 996 {lab=pd}
N 3220 30 3220 996 {lab=pd}
N 13320 30 13320 996 {lab=pd}
N -200 996 13320 996 {lab=pd}
N 1080 0 1080 1020 {lab=pgate}
N 2580 0 2580 1020 {lab=pgate}
N 3680 0 3680 1020 {lab=pgate}
N 4580 0 4580 1020 {lab=pgate}
N 5180 0 5180 1020 {lab=pgate}
N 6080 0 6080 1020 {lab=pgate}
N 13580 0 13580 1020 {lab=pgate}
N 19060 0 19060 1020 {lab=pgate}
N -200 1020 19060 1020 {lab=pgate}
N 7520 -30 7520 -1044 {lab=raise}
N 8120 30 8120 1044 {lab=raise}
N 8080 0 8080 1044 {lab=raise}
N 9480 0 9480 1044 {lab=raise}
N 10680 0 10680 1044 {lab=raise}
N 22860 -1044 22860 1044 {lab=raise}
N 7520 -1044 22860 -1044 {lab=raise}
N 8080 1044 22860 1044 {lab=raise}
N 7220 -30 7220 -1068 {lab=servo_tail}
N 7520 30 7520 1068 {lab=servo_tail}
N 7820 30 7820 1068 {lab=servo_tail}
N 22880 -1068 22880 1068 {lab=servo_tail}
N 7220 -1068 22880 -1068 {lab=servo_tail}
N 7520 1068 22880 1068 {lab=servo_tail}
N 9780 0 9780 1092 {lab=slc}
N 20240 0 20220 0 {lab=slc}
N 20220 0 20220 1092 {lab=slc}
N -200 1092 20220 1092 {lab=slc}
N 10380 0 10380 1116 {lab=slc_b}
N 19360 0 19360 1116 {lab=slc_b}
N 19660 0 19660 1116 {lab=slc_b}
N 20320 0 20340 0 {lab=slc_b}
N 20340 0 20340 1116 {lab=slc_b}
N 10380 1116 20340 1116 {lab=slc_b}
N 12420 -30 12420 -1140 {lab=source_drain}
N 13020 30 13020 1140 {lab=source_drain}
N 12980 0 12980 1140 {lab=source_drain}
N 13280 0 13280 1140 {lab=source_drain}
N 13620 30 13620 1140 {lab=source_drain}
N 22940 -1140 22940 1140 {lab=source_drain}
N 12420 -1140 22940 -1140 {lab=source_drain}
N 12980 1140 22940 1140 {lab=source_drain}
N 12420 30 12420 1164 {lab=source_tail}
N 12700 -30 12700 -1164 {lab=source_tail}
N 22960 -1164 22960 1164 {lab=source_tail}
N 12700 -1164 22960 -1164 {lab=source_tail}
N 12420 1164 22960 1164 {lab=source_tail}
N 300 30 300 1188 {lab=tap_lock}
N 620 -30 620 -1188 {lab=tap_lock}
N 5480 0 5480 1188 {lab=tap_lock}
N 22980 -1188 22980 1188 {lab=tap_lock}
N 620 -1188 22980 -1188 {lab=tap_lock}
N 300 1188 22980 1188 {lab=tap_lock}
N 0 30 0 1212 {lab=tap_servo}
N 300 -30 300 -1212 {lab=tap_servo}
N 3980 0 3980 1212 {lab=tap_servo}
N 6380 0 6380 1212 {lab=tap_servo}
N 23000 -1212 23000 1212 {lab=tap_servo}
N 300 -1212 23000 -1212 {lab=tap_servo}
N 0 1212 23000 1212 {lab=tap_servo}
N 19400 30 19400 1236 {lab=timer}
N 19700 -30 19700 -1236 {lab=timer}
N 19980 -30 19980 -1236 {lab=timer}
N 20540 0 20520 0 {lab=timer}
N 20520 0 20520 1236 {lab=timer}
N 23020 -1236 23020 1236 {lab=timer}
N 19700 -1236 23020 -1236 {lab=timer}
N 19400 1236 23020 1236 {lab=timer}
N 19100 30 19100 1260 {lab=timer_source}
N 19400 -30 19400 -1260 {lab=timer_source}
N 23040 -1260 23040 1260 {lab=timer_source}
N 19400 -1260 23040 -1260 {lab=timer_source}
N 19100 1260 23040 1260 {lab=timer_source}
N 10720 30 10720 1284 {lab=up_fast}
N 11020 -30 11020 -1284 {lab=up_fast}
N 23060 -1284 23060 1284 {lab=up_fast}
N 11020 -1284 23060 -1284 {lab=up_fast}
N 10720 1284 23060 1284 {lab=up_fast}
N 9520 30 9520 1308 {lab=up_slow}
N 9820 -30 9820 -1308 {lab=up_slow}
N 23080 -1308 23080 1308 {lab=up_slow}
N 9820 -1308 23080 -1308 {lab=up_slow}
N 9520 1308 23080 1308 {lab=up_slow}
T {Level string} 0 -1400 0 0 0.5 0.5 {}
T {Delta, 64 k: 16 mV at tt, 10 mV at ff_hot;
above the 4 mV replica offset and the
servo offset, under a quarter of the threshold} 40 -25 0 0 0.15 0.15 {layer=4}
T {116 k: lock tap 45 mV below out} 340 -25 0 0 0.15 0.15 {layer=4}
T {string sink, 0.25 uA from nbias;
sets Delta and the lock level} 640 -25 0 0 0.15 0.15 {layer=4}
T {Overload clamp} 1100 -1400 0 0 0.5 0.5 {}
T {clamp tail, 1 uA} 1140 -25 0 0 0.15 0.15 {layer=4}
T {narrower than XMC2: with the dead zone
the clamp starts when pd falls 20 to
35 mV below inr, past any data swing} 1440 -25 0 0 0.15 0.15 {layer=4}
T {reference side on inr} 1740 -25 0 0 0.15 0.15 {layer=4}
T {sense diode} 2040 -25 0 0 0.15 0.15 {layer=4}
T {sense mirror 1:1} 2340 -25 0 0 0.15 0.15 {layer=4}
T {dead zone, 0.75 uA: the clamp gate
sits near vdda until the sense current
exceeds it} 2640 -25 0 0 0.15 0.15 {layer=4}
T {clamp diode, same L as XMC7} 2940 -25 0 0 0.15 0.15 {layer=4}
T {24 x XMC6, 6 uA at most, gate of its own;
l = 2u because a short device leaks
tens of nA into pd at ff_hot} 3240 -25 0 0 0.15 0.15 {layer=4}
T {Bottom holds} 3700 -1400 0 0 0.5 0.5 {}
T {5 nA hold current, long L} 3740 -25 0 0 0.15 0.15 {layer=4}
T {bottom hold of the servo tap;
follows out down fast, up at 10 mV/us} 4040 -25 0 0 0.15 0.15 {layer=4}
T {0.5 pF to vdda, so the hold
starts high at power-up} 4340 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 4640 -25 0 0 0.15 0.15 {layer=4}
T {reference follower on inr,
matches XMF1 and XMF5} 4940 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 5240 -25 0 0 0.15 0.15 {layer=4}
T {bottom hold of the lock tap} 5540 -25 0 0 0.15 0.15 {layer=4}
T {0.5 pF to vdda} 5840 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 6140 -25 0 0 0.15 0.15 {layer=4}
T {eighth width: hold sits 60 to 90 mV
higher, so below fires only when
out is well under the target} 6440 -25 0 0 0.15 0.15 {layer=4}
T {0.5 pF to vdda} 6740 -25 0 0 0.15 0.15 {layer=4}
T {Servo comparator} 7200 -1400 0 0 0.5 0.5 {}
T {servo tail, 0.1 uA} 7240 -25 0 0 0.15 0.15 {layer=4}
T {servo pair, 8 um2 for offset} 7540 -25 0 0 0.15 0.15 {layer=4}
T {servo pair} 7840 -25 0 0 0.15 0.15 {layer=4}
T {raise diode} 8140 -25 0 0 0.15 0.15 {layer=4}
T {lower diode} 8440 -25 0 0 0.15 0.15 {layer=4}
T {lower side turned down} 8740 -25 0 0 0.15 0.15 {layer=4}
T {lower diode, NMOS} 9040 -25 0 0 0.15 0.15 {layer=4}
T {Hold charge paths} 9500 -1400 0 0 0.5 0.5 {}
T {slow raise, 1/10: about 10 nA} 9540 -25 0 0 0.15 0.15 {layer=4}
T {on while slc is low} 9840 -25 0 0 0.15 0.15 {layer=4}
T {slow lower, matches XMU1} 10140 -25 0 0 0.15 0.15 {layer=4}
T {on while slc is low} 10440 -25 0 0 0.15 0.15 {layer=4}
T {fast raise, 2 x: 0.2 uA} 10740 -25 0 0 0.15 0.15 {layer=4}
T {on while fast} 11040 -25 0 0 0.15 0.15 {layer=4}
T {fast lower, 2 x} 11340 -25 0 0 0.15 0.15 {layer=4}
T {on while fast} 11640 -25 0 0 0.15 0.15 {layer=4}
T {10 pF hold: 1 mV/us slow,
20 mV/us fast} 11940 -25 0 0 0.15 0.15 {layer=4}
T {Ambient source} 12400 -1400 0 0 0.5 0.5 {}
T {long L: at 1 V of VDS a short device
leaks nanoamperes with the hold at 0,
which XMT2 multiplies by 20} 12440 -25 0 0 0.15 0.15 {layer=4}
T {250 k degeneration: about 65 uS at
20 uA, so the servo gain spreads less} 12740 -25 0 0 0.15 0.15 {layer=4}
T {source diode, l = 2u against leakage} 13040 -25 0 0 0.15 0.15 {layer=4}
T {20 x XMT1 into pd} 13340 -25 0 0 0.15 0.15 {layer=4}
T {keeper, 30 nA: takes the leakage of
XMT0 at ff_hot (about 10 nA) so that
XMT1 and XMT2 stay off in the dark} 13640 -25 0 0 0.15 0.15 {layer=4}
T {Below comparator} 14100 -1400 0 0 0.5 0.5 {}
T {below tail, 20 nA} 14140 -25 0 0 0.15 0.15 {layer=4}
T {below pair} 14440 -25 0 0 0.15 0.15 {layer=4}
T {below pair} 14740 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 15040 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 15340 -25 0 0 0.15 0.15 {layer=4}
T {second stage, rail to rail} 15640 -25 0 0 0.15 0.15 {layer=4}
T {20 nA load} 15940 -25 0 0 0.15 0.15 {layer=4}
T {Lock comparator} 16400 -1400 0 0 0.5 0.5 {}
T {lock tail, 20 nA} 16440 -25 0 0 0.15 0.15 {layer=4}
T {lock pair} 16740 -25 0 0 0.15 0.15 {layer=4}
T {lock pair} 17040 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 17340 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 17640 -25 0 0 0.15 0.15 {layer=4}
T {second stage} 17940 -25 0 0 0.15 0.15 {layer=4}
T {20 nA load} 18240 -25 0 0 0.15 0.15 {layer=4}
T {acquired driver} 18540 -25 0 0 0.15 0.15 {layer=4}
T {Forced-acquisition timer} 19080 -1400 0 0 0.5 0.5 {}
T {timer current, 50 nA} 19120 -25 0 0 0.15 0.15 {layer=4}
T {charges while slc is high} 19420 -25 0 0 0.15 0.15 {layer=4}
T {clears while slc is low} 19720 -25 0 0 0.15 0.15 {layer=4}
T {1 pF: about 10 us at tt, so the
fast corner stays above 6 us} 20020 -25 0 0 0.15 0.15 {layer=4}
T {timer threshold} 20620 -25 0 0 0.15 0.15 {layer=4}
T {fast while blank, forced or below} 21220 -25 0 0 0.15 0.15 {layer=4}
T {Junction areas are left at zero, so the PDK MOS subcircuit computes them from w and ng.
Wire loads on the block boundary are carried at the top level.} -400 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 996 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -200 972 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 780 0 0 {name=p3 lab=inr}
C {devices/ipin.sym} -200 1092 0 0 {name=p4 lab=slc}
C {devices/ipin.sym} -200 420 0 0 {name=p5 lab=blank}
C {devices/opin.sym} -200 300 0 0 {name=p6 lab=acquired}
C {devices/ipin.sym} -200 1020 0 0 {name=p7 lab=pgate}
C {devices/ipin.sym} -200 948 0 0 {name=p8 lab=nbias}
C {devices/iopin.sym} -400 -200 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 -150 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS1
w=1e-6
l=46e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RS2
w=1e-6
l=83e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MK
l=8u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MC0
l=4u
w=10u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MC1
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MC2
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MC3
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MC4
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MC5
l=4u
w=7.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MC6
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MC7
l=2u
w=48u
ng=24
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MF0
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MF1
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 4300 0 0 0 {name=CF1
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MF2
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MF3
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=MF4
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=MF5
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 5800 0 0 0 {name=CF5
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 0 0 0 {name=MF6
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MF7
l=1u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 6700 0 0 0 {name=CF7
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=MS0
l=10u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 0 0 0 {name=MS1
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 0 0 0 {name=MS2
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8100 0 0 0 {name=MS3
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 0 0 0 {name=MS4
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8700 0 0 0 {name=MS5
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MS6
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9500 0 0 0 {name=MU1
l=5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9800 0 0 0 {name=MU2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 0 0 0 {name=MD1
l=5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10400 0 0 0 {name=MD2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 10700 0 0 0 {name=MU3
l=2u
w=8u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 0 0 0 {name=MU4
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 0 {name=MD3
l=2u
w=8u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11600 0 0 0 {name=MD4
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 11900 0 0 0 {name=CH
w=81.6e-6
l=81.6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12400 0 0 0 {name=MT0
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/rhigh.sym} 12700 0 0 0 {name=RT
w=1e-6
l=178e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 13000 0 0 0 {name=MT1
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 13300 0 0 0 {name=MT2
l=2u
w=40u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 13600 0 0 0 {name=MT3
l=6.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 14100 0 0 0 {name=MB0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 14400 0 0 0 {name=MB1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 14700 0 0 0 {name=MB2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15000 0 0 0 {name=MB3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15300 0 0 0 {name=MB4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15600 0 0 0 {name=MB5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 15900 0 0 0 {name=MB6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 16400 0 0 0 {name=ML0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 16700 0 0 0 {name=ML1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 17000 0 0 0 {name=ML2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17300 0 0 0 {name=ML3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17600 0 0 0 {name=ML4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17900 0 0 0 {name=ML5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 18200 0 0 0 {name=ML6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 18500 0 0 0 {name=Xlockbuf VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 19080 0 0 0 {name=MR0
l=4u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 19380 0 0 0 {name=MR1
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 19680 0 0 0 {name=MR2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 19980 0 0 0 {name=CR
w=25.8e-6
l=25.8e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 20280 0 0 0 {name=Xslcinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 20580 0 0 0 {name=Xtiminv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 20880 0 0 0 {name=Xforinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 21180 0 0 0 {name=Xfastnor VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 21560 0 0 0 {name=Xfastinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 620 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -30 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2620 0 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2920 -30 2 0 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2920 0 2 0 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 -30 2 0 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3720 -30 2 0 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3720 0 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 0 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 -30 2 0 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 0 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4920 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 0 2 0 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5220 -30 2 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5220 0 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5520 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5520 0 2 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6120 -30 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6120 0 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 0 2 0 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6700 30 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7220 0 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7520 0 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7820 0 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8120 -30 2 0 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8120 0 2 0 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8420 -30 2 0 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8420 0 2 0 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8720 -30 2 0 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8720 0 2 0 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9020 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9020 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9520 -30 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9520 0 2 0 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9820 0 2 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10120 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10120 0 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10420 0 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10720 -30 2 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10720 0 2 0 {name=l56 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11020 0 2 0 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11320 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11320 0 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11620 0 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11900 30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12420 0 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12700 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 13020 -30 2 0 {name=l64 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 13020 0 2 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 13320 -30 2 0 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 13320 0 2 0 {name=l67 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 13620 -30 2 0 {name=l68 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 13620 0 2 0 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 14120 30 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14120 0 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14420 0 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14720 0 2 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15020 -30 2 0 {name=l74 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15020 0 2 0 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15320 -30 2 0 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15320 0 2 0 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15620 -30 2 0 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15620 0 2 0 {name=l79 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15920 30 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15920 0 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16420 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16420 0 2 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16720 0 2 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 17020 0 2 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 17320 -30 2 0 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17320 0 2 0 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17620 -30 2 0 {name=l88 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17620 0 2 0 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17920 -30 2 0 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17920 0 2 0 {name=l91 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 18220 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18220 0 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 19100 -30 2 0 {name=l94 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19100 0 2 0 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19400 0 2 0 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19700 30 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 19700 0 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 19980 30 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15620 324 0 0 {name=l100 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 14980 348 0 0 {name=l101 sig_type=std_logic lab=below_mirror}
C {devices/lab_pin.sym} 15320 372 0 0 {name=l102 sig_type=std_logic lab=below_stage}
C {devices/lab_pin.sym} 14420 396 0 0 {name=l103 sig_type=std_logic lab=below_tail}
C {devices/lab_pin.sym} 2620 444 0 0 {name=l104 sig_type=std_logic lab=clamp_gate}
C {devices/lab_pin.sym} 1420 468 0 0 {name=l105 sig_type=std_logic lab=clamp_sense}
C {devices/lab_pin.sym} 1120 492 0 0 {name=l106 sig_type=std_logic lab=clamp_tail}
C {devices/lab_pin.sym} 11620 516 0 0 {name=l107 sig_type=std_logic lab=down_fast}
C {devices/lab_pin.sym} 10420 540 0 0 {name=l108 sig_type=std_logic lab=down_slow}
C {devices/lab_pin.sym} 11580 564 0 0 {name=l109 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 10980 588 0 0 {name=l110 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 20940 612 0 0 {name=l111 sig_type=std_logic lab=forced}
C {devices/lab_pin.sym} 20640 636 0 0 {name=l112 sig_type=std_logic lab=forced_b}
C {devices/lab_pin.sym} 9820 660 0 0 {name=l113 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 6120 684 0 0 {name=l114 sig_type=std_logic lab=hold_below}
C {devices/lab_pin.sym} 5220 708 0 0 {name=l115 sig_type=std_logic lab=hold_lock}
C {devices/lab_pin.sym} 4620 732 0 0 {name=l116 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 3720 756 0 0 {name=l117 sig_type=std_logic lab=hold_servo}
C {devices/lab_pin.sym} 17920 804 0 0 {name=l118 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 17280 828 0 0 {name=l119 sig_type=std_logic lab=lock_mirror}
C {devices/lab_pin.sym} 17620 852 0 0 {name=l120 sig_type=std_logic lab=lock_stage}
C {devices/lab_pin.sym} 16720 876 0 0 {name=l121 sig_type=std_logic lab=lock_tail}
C {devices/lab_pin.sym} 8380 900 0 0 {name=l122 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 8720 924 0 0 {name=l123 sig_type=std_logic lab=lower_n}
C {devices/lab_pin.sym} 8080 1044 0 0 {name=l124 sig_type=std_logic lab=raise}
C {devices/lab_pin.sym} 7520 1068 0 0 {name=l125 sig_type=std_logic lab=servo_tail}
C {devices/lab_pin.sym} 10380 1116 0 0 {name=l126 sig_type=std_logic lab=slc_b}
C {devices/lab_pin.sym} 12980 1140 0 0 {name=l127 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 12420 1164 0 0 {name=l128 sig_type=std_logic lab=source_tail}
C {devices/lab_pin.sym} 300 1188 0 0 {name=l129 sig_type=std_logic lab=tap_lock}
C {devices/lab_pin.sym} 0 1212 0 0 {name=l130 sig_type=std_logic lab=tap_servo}
C {devices/lab_pin.sym} 19400 1236 0 0 {name=l131 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 19100 1260 0 0 {name=l132 sig_type=std_logic lab=timer_source}
C {devices/lab_pin.sym} 10720 1284 0 0 {name=l133 sig_type=std_logic lab=up_fast}
C {devices/lab_pin.sym} 9520 1308 0 0 {name=l134 sig_type=std_logic lab=up_slow}
