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
N 10560 0 10580 0 {lab=acquired}
N 10580 0 10580 300 {lab=acquired}
N -200 300 10580 300 {lab=acquired}
N 8900 30 8900 324 {lab=below}
N 9060 -30 9060 -324 {lab=below}
N 12020 40 11960 40 {lab=below}
N 11960 40 11960 324 {lab=below}
N 12880 -324 12880 324 {lab=below}
N 9060 -324 12880 -324 {lab=below}
N 8900 324 12880 324 {lab=below}
N 8260 -30 8260 -348 {lab=below_mirror}
N 8580 30 8580 348 {lab=below_mirror}
N 8540 0 8540 348 {lab=below_mirror}
N 8700 0 8700 348 {lab=below_mirror}
N 12900 -348 12900 348 {lab=below_mirror}
N 8260 -348 12900 -348 {lab=below_mirror}
N 8540 348 12900 348 {lab=below_mirror}
N 8420 -30 8420 -372 {lab=below_stage}
N 8740 30 8740 372 {lab=below_stage}
N 8860 0 8860 372 {lab=below_stage}
N 12920 -372 12920 372 {lab=below_stage}
N 8420 -372 12920 -372 {lab=below_stage}
N 8740 372 12920 372 {lab=below_stage}
N 8100 -30 8100 -396 {lab=below_tail}
N 8260 30 8260 396 {lab=below_tail}
N 8420 30 8420 396 {lab=below_tail}
N 12940 -396 12940 396 {lab=below_tail}
N 8100 -396 12940 -396 {lab=below_tail}
N 8260 396 12940 396 {lab=below_tail}
N 12020 -40 12000 -40 {lab=blank}
N 12000 -40 12000 -420 {lab=blank}
N 12960 -420 12960 420 {lab=blank}
N 12000 -420 12960 -420 {lab=blank}
N -200 420 12960 420 {lab=blank}
N 1340 -30 1340 -444 {lab=clamp_gate}
N 1500 30 1500 444 {lab=clamp_gate}
N 1660 30 1660 444 {lab=clamp_gate}
N 1620 0 1620 444 {lab=clamp_gate}
N 1780 0 1780 444 {lab=clamp_gate}
N 12980 -444 12980 444 {lab=clamp_gate}
N 1340 -444 12980 -444 {lab=clamp_gate}
N 1500 444 12980 444 {lab=clamp_gate}
N 860 30 860 468 {lab=clamp_sense}
N 1180 -30 1180 -468 {lab=clamp_sense}
N 1140 0 1140 468 {lab=clamp_sense}
N 1300 0 1300 468 {lab=clamp_sense}
N 13000 -468 13000 468 {lab=clamp_sense}
N 1180 -468 13000 -468 {lab=clamp_sense}
N 860 468 13000 468 {lab=clamp_sense}
N 700 30 700 492 {lab=clamp_tail}
N 860 -30 860 -492 {lab=clamp_tail}
N 1020 -30 1020 -492 {lab=clamp_tail}
N 13020 -492 13020 492 {lab=clamp_tail}
N 860 -492 13020 -492 {lab=clamp_tail}
N 700 492 13020 492 {lab=clamp_tail}
N 6420 -30 6420 -516 {lab=down_fast}
N 6580 30 6580 516 {lab=down_fast}
N 13040 -516 13040 516 {lab=down_fast}
N 6420 -516 13040 -516 {lab=down_fast}
N 6580 516 13040 516 {lab=down_fast}
N 5780 -30 5780 -540 {lab=down_slow}
N 5940 30 5940 540 {lab=down_slow}
N 13060 -540 13060 540 {lab=down_slow}
N 5780 -540 13060 -540 {lab=down_slow}
N 5940 540 13060 540 {lab=down_slow}
N 6540 0 6540 564 {lab=fast}
N 12360 0 12380 0 {lab=fast}
N 12380 0 12380 564 {lab=fast}
N 6540 564 12380 564 {lab=fast}
N 6220 0 6220 588 {lab=fast_b}
N 12140 0 12160 0 {lab=fast_b}
N 12160 0 12160 588 {lab=fast_b}
N 12280 0 12260 0 {lab=fast_b}
N 12260 0 12260 588 {lab=fast_b}
N 6220 588 12260 588 {lab=fast_b}
N 11960 0 11980 0 {lab=forced}
N 11980 0 11980 612 {lab=forced}
N 12020 0 11980 0 {lab=forced}
N 11980 0 11980 612 {lab=forced}
N 11980 612 11980 612 {lab=forced}
N 11800 0 11820 0 {lab=forced_b}
N 11820 0 11820 636 {lab=forced_b}
N 11880 0 11860 0 {lab=forced_b}
N 11860 0 11860 636 {lab=forced_b}
N 11820 636 11860 636 {lab=forced_b}
N 5620 30 5620 660 {lab=hold}
N 5940 -30 5940 -660 {lab=hold}
N 6260 30 6260 660 {lab=hold}
N 6580 -30 6580 -660 {lab=hold}
N 6720 -30 6720 -660 {lab=hold}
N 7060 0 7060 660 {lab=hold}
N 13160 -660 13160 660 {lab=hold}
N 5940 -660 13160 -660 {lab=hold}
N 5620 660 13160 660 {lab=hold}
N 3460 30 3460 684 {lab=hold_below}
N 3620 -30 3620 -684 {lab=hold_below}
N 3760 -30 3760 -684 {lab=hold_below}
N 8220 0 8220 684 {lab=hold_below}
N 13180 -684 13180 684 {lab=hold_below}
N 3620 -684 13180 -684 {lab=hold_below}
N 3460 684 13180 684 {lab=hold_below}
N 2980 30 2980 708 {lab=hold_lock}
N 3140 -30 3140 -708 {lab=hold_lock}
N 3280 -30 3280 -708 {lab=hold_lock}
N 9540 0 9540 708 {lab=hold_lock}
N 13200 -708 13200 708 {lab=hold_lock}
N 3140 -708 13200 -708 {lab=hold_lock}
N 2980 708 13200 708 {lab=hold_lock}
N 2660 30 2660 732 {lab=hold_ref}
N 2820 -30 2820 -732 {lab=hold_ref}
N 4420 0 4420 732 {lab=hold_ref}
N 8380 0 8380 732 {lab=hold_ref}
N 9700 0 9700 732 {lab=hold_ref}
N 13220 -732 13220 732 {lab=hold_ref}
N 2820 -732 13220 -732 {lab=hold_ref}
N 2660 732 13220 732 {lab=hold_ref}
N 2180 30 2180 756 {lab=hold_servo}
N 2340 -30 2340 -756 {lab=hold_servo}
N 2480 -30 2480 -756 {lab=hold_servo}
N 4260 0 4260 756 {lab=hold_servo}
N 13240 -756 13240 756 {lab=hold_servo}
N 2340 -756 13240 -756 {lab=hold_servo}
N 2180 756 13240 756 {lab=hold_servo}
N 980 0 980 780 {lab=inr}
N 2780 0 2780 780 {lab=inr}
N -200 780 2780 780 {lab=inr}
N 10220 30 10220 804 {lab=lock}
N 10380 -30 10380 -804 {lab=lock}
N 10480 0 10460 0 {lab=lock}
N 10460 0 10460 804 {lab=lock}
N 13280 -804 13280 804 {lab=lock}
N 10380 -804 13280 -804 {lab=lock}
N 10220 804 13280 804 {lab=lock}
N 9580 -30 9580 -828 {lab=lock_mirror}
N 9900 30 9900 828 {lab=lock_mirror}
N 9860 0 9860 828 {lab=lock_mirror}
N 10020 0 10020 828 {lab=lock_mirror}
N 13300 -828 13300 828 {lab=lock_mirror}
N 9580 -828 13300 -828 {lab=lock_mirror}
N 9860 828 13300 828 {lab=lock_mirror}
N 9740 -30 9740 -852 {lab=lock_stage}
N 10060 30 10060 852 {lab=lock_stage}
N 10180 0 10180 852 {lab=lock_stage}
N 13320 -852 13320 852 {lab=lock_stage}
N 9740 -852 13320 -852 {lab=lock_stage}
N 10060 852 13320 852 {lab=lock_stage}
N 9420 -30 9420 -876 {lab=lock_tail}
N 9580 30 9580 876 {lab=lock_tail}
N 9740 30 9740 876 {lab=lock_tail}
N 13340 -876 13340 876 {lab=lock_tail}
N 9420 -876 13340 -876 {lab=lock_tail}
N 9580 876 13340 876 {lab=lock_tail}
N 4460 -30 4460 -900 {lab=lower}
N 4780 30 4780 900 {lab=lower}
N 4740 0 4740 900 {lab=lower}
N 4900 0 4900 900 {lab=lower}
N 13360 -900 13360 900 {lab=lower}
N 4460 -900 13360 -900 {lab=lower}
N 4740 900 13360 900 {lab=lower}
N 4940 30 4940 924 {lab=lower_n}
N 5100 -30 5100 -924 {lab=lower_n}
N 5060 0 5060 924 {lab=lower_n}
N 5740 0 5740 924 {lab=lower_n}
N 6380 0 6380 924 {lab=lower_n}
N 13380 -924 13380 924 {lab=lower_n}
N 5100 -924 13380 -924 {lab=lower_n}
N 4940 924 13380 924 {lab=lower_n}
N 300 0 300 948 {lab=nbias}
N 4100 0 4100 948 {lab=nbias}
N 8060 0 8060 948 {lab=nbias}
N 9020 0 9020 948 {lab=nbias}
N 9380 0 9380 948 {lab=nbias}
N 10340 0 10340 948 {lab=nbias}
N -200 948 10340 948 {lab=nbias}
N 0 -30 0 -972 {lab=out}
N 13420 -972 13420 972 {lab=out}
N 0 -972 13420 -972 {lab=out}
N -200 972 13420 972 {lab=out}
N 820 0 820 996 {lab=pd}
N 1820 30 1820 996 {lab=pd}
N 7580 30 7580 996 {lab=pd}
N -200 996 7580 996 {lab=pd}
N 660 0 660 1020 {lab=pgate}
N 1460 0 1460 1020 {lab=pgate}
N 2140 0 2140 1020 {lab=pgate}
N 2620 0 2620 1020 {lab=pgate}
N 2940 0 2940 1020 {lab=pgate}
N 3420 0 3420 1020 {lab=pgate}
N 7700 0 7700 1020 {lab=pgate}
N 10940 0 10940 1020 {lab=pgate}
N -200 1020 10940 1020 {lab=pgate}
N 4300 -30 4300 -1044 {lab=raise}
N 4620 30 4620 1044 {lab=raise}
N 4580 0 4580 1044 {lab=raise}
N 5420 0 5420 1044 {lab=raise}
N 6060 0 6060 1044 {lab=raise}
N 13480 -1044 13480 1044 {lab=raise}
N 4300 -1044 13480 -1044 {lab=raise}
N 4580 1044 13480 1044 {lab=raise}
N 4140 -30 4140 -1068 {lab=servo_tail}
N 4300 30 4300 1068 {lab=servo_tail}
N 4460 30 4460 1068 {lab=servo_tail}
N 13500 -1068 13500 1068 {lab=servo_tail}
N 4140 -1068 13500 -1068 {lab=servo_tail}
N 4300 1068 13500 1068 {lab=servo_tail}
N 5580 0 5580 1092 {lab=slc}
N 11560 0 11540 0 {lab=slc}
N 11540 0 11540 1092 {lab=slc}
N -200 1092 11540 1092 {lab=slc}
N 5900 0 5900 1116 {lab=slc_b}
N 11100 0 11100 1116 {lab=slc_b}
N 11260 0 11260 1116 {lab=slc_b}
N 11640 0 11660 0 {lab=slc_b}
N 11660 0 11660 1116 {lab=slc_b}
N 5900 1116 11660 1116 {lab=slc_b}
N 7100 -30 7100 -1140 {lab=source_drain}
N 7420 30 7420 1140 {lab=source_drain}
N 7380 0 7380 1140 {lab=source_drain}
N 7540 0 7540 1140 {lab=source_drain}
N 7740 30 7740 1140 {lab=source_drain}
N 13560 -1140 13560 1140 {lab=source_drain}
N 7100 -1140 13560 -1140 {lab=source_drain}
N 7380 1140 13560 1140 {lab=source_drain}
N 7100 30 7100 1164 {lab=source_tail}
N 7240 -30 7240 -1164 {lab=source_tail}
N 13580 -1164 13580 1164 {lab=source_tail}
N 7240 -1164 13580 -1164 {lab=source_tail}
N 7100 1164 13580 1164 {lab=source_tail}
N 160 30 160 1188 {lab=tap_lock}
N 340 -30 340 -1188 {lab=tap_lock}
N 3100 0 3100 1188 {lab=tap_lock}
N 13600 -1188 13600 1188 {lab=tap_lock}
N 340 -1188 13600 -1188 {lab=tap_lock}
N 160 1188 13600 1188 {lab=tap_lock}
N 0 30 0 1212 {lab=tap_servo}
N 160 -30 160 -1212 {lab=tap_servo}
N 2300 0 2300 1212 {lab=tap_servo}
N 3580 0 3580 1212 {lab=tap_servo}
N 13620 -1212 13620 1212 {lab=tap_servo}
N 160 -1212 13620 -1212 {lab=tap_servo}
N 0 1212 13620 1212 {lab=tap_servo}
N 11140 30 11140 1236 {lab=timer}
N 11300 -30 11300 -1236 {lab=timer}
N 11440 -30 11440 -1236 {lab=timer}
N 11720 0 11700 0 {lab=timer}
N 11700 0 11700 1236 {lab=timer}
N 13640 -1236 13640 1236 {lab=timer}
N 11300 -1236 13640 -1236 {lab=timer}
N 11140 1236 13640 1236 {lab=timer}
N 10980 30 10980 1260 {lab=timer_source}
N 11140 -30 11140 -1260 {lab=timer_source}
N 13660 -1260 13660 1260 {lab=timer_source}
N 11140 -1260 13660 -1260 {lab=timer_source}
N 10980 1260 13660 1260 {lab=timer_source}
N 6100 30 6100 1284 {lab=up_fast}
N 6260 -30 6260 -1284 {lab=up_fast}
N 13680 -1284 13680 1284 {lab=up_fast}
N 6260 -1284 13680 -1284 {lab=up_fast}
N 6100 1284 13680 1284 {lab=up_fast}
N 5460 30 5460 1308 {lab=up_slow}
N 5620 -30 5620 -1308 {lab=up_slow}
N 13700 -1308 13700 1308 {lab=up_slow}
N 5620 -1308 13700 -1308 {lab=up_slow}
N 5460 1308 13700 1308 {lab=up_slow}
T {Level string} 0 -1400 0 0 0.5 0.5 {}
T {Delta, 64 k: 16 mV at tt, 10 mV at ff_hot;
above the 4 mV replica offset and the
servo offset, under a quarter of the threshold} -40 0 0 0 0.16 0.16 {layer=4}
T {116 k: lock tap 45 mV below out} 120 0 0 0 0.16 0.16 {layer=4}
T {string sink, 0.25 uA from nbias;
sets Delta and the lock level} 280 0 0 0 0.16 0.16 {layer=4}
T {Overload clamp} 680 -1400 0 0 0.5 0.5 {}
T {clamp tail, 1 uA} 640 0 0 0 0.16 0.16 {layer=4}
T {narrower than XMC2: with the dead zone
the clamp starts when pd falls 20 to
35 mV below inr, past any data swing} 800 0 0 0 0.16 0.16 {layer=4}
T {reference side on inr} 960 0 0 0 0.16 0.16 {layer=4}
T {sense diode} 1120 0 0 0 0.16 0.16 {layer=4}
T {sense mirror 1:1} 1280 0 0 0 0.16 0.16 {layer=4}
T {dead zone, 0.75 uA: the clamp gate
sits near vdda until the sense current
exceeds it} 1440 0 0 0 0.16 0.16 {layer=4}
T {clamp diode, same L as XMC7} 1600 0 0 0 0.16 0.16 {layer=4}
T {24 x XMC6, 6 uA at most, gate of its own;
l = 2u because a short device leaks
tens of nA into pd at ff_hot} 1760 0 0 0 0.16 0.16 {layer=4}
T {Bottom holds} 2160 -1400 0 0 0.5 0.5 {}
T {5 nA hold current, long L} 2120 0 0 0 0.16 0.16 {layer=4}
T {bottom hold of the servo tap;
follows out down fast, up at 10 mV/us} 2280 0 0 0 0.16 0.16 {layer=4}
T {0.5 pF to vdda, so the hold
starts high at power-up} 2440 0 0 0 0.16 0.16 {layer=4}
T {5 nA} 2600 0 0 0 0.16 0.16 {layer=4}
T {reference follower on inr,
matches XMF1 and XMF5} 2760 0 0 0 0.16 0.16 {layer=4}
T {5 nA} 2920 0 0 0 0.16 0.16 {layer=4}
T {bottom hold of the lock tap} 3080 0 0 0 0.16 0.16 {layer=4}
T {0.5 pF to vdda} 3240 0 0 0 0.16 0.16 {layer=4}
T {5 nA} 3400 0 0 0 0.16 0.16 {layer=4}
T {eighth width: hold sits 60 to 90 mV
higher, so below fires only when
out is well under the target} 3560 0 0 0 0.16 0.16 {layer=4}
T {0.5 pF to vdda} 3720 0 0 0 0.16 0.16 {layer=4}
T {Servo comparator} 4120 -1400 0 0 0.5 0.5 {}
T {servo tail, 0.1 uA} 4080 0 0 0 0.16 0.16 {layer=4}
T {servo pair, 8 um2 for offset} 4240 0 0 0 0.16 0.16 {layer=4}
T {servo pair} 4400 0 0 0 0.16 0.16 {layer=4}
T {raise diode} 4560 0 0 0 0.16 0.16 {layer=4}
T {lower diode} 4720 0 0 0 0.16 0.16 {layer=4}
T {lower side turned down} 4880 0 0 0 0.16 0.16 {layer=4}
T {lower diode, NMOS} 5040 0 0 0 0.16 0.16 {layer=4}
T {Hold charge paths} 5440 -1400 0 0 0.5 0.5 {}
T {slow raise, 1/10: about 10 nA} 5400 0 0 0 0.16 0.16 {layer=4}
T {on while slc is low} 5560 0 0 0 0.16 0.16 {layer=4}
T {slow lower, matches XMU1} 5720 0 0 0 0.16 0.16 {layer=4}
T {on while slc is low} 5880 0 0 0 0.16 0.16 {layer=4}
T {fast raise, 2 x: 0.2 uA} 6040 0 0 0 0.16 0.16 {layer=4}
T {on while fast} 6200 0 0 0 0.16 0.16 {layer=4}
T {fast lower, 2 x} 6360 0 0 0 0.16 0.16 {layer=4}
T {on while fast} 6520 0 0 0 0.16 0.16 {layer=4}
T {10 pF hold: 1 mV/us slow,
20 mV/us fast} 6680 0 0 0 0.16 0.16 {layer=4}
T {Ambient source} 7080 -1400 0 0 0.5 0.5 {}
T {long L: at 1 V of VDS a short device
leaks nanoamperes with the hold at 0,
which XMT2 multiplies by 20} 7040 0 0 0 0.16 0.16 {layer=4}
T {250 k degeneration: about 65 uS at
20 uA, so the servo gain spreads less} 7200 0 0 0 0.16 0.16 {layer=4}
T {source diode, l = 2u against leakage} 7360 0 0 0 0.16 0.16 {layer=4}
T {20 x XMT1 into pd} 7520 0 0 0 0.16 0.16 {layer=4}
T {keeper, 30 nA: takes the leakage of
XMT0 at ff_hot (about 10 nA) so that
XMT1 and XMT2 stay off in the dark} 7680 0 0 0 0.16 0.16 {layer=4}
T {Below comparator} 8080 -1400 0 0 0.5 0.5 {}
T {below tail, 20 nA} 8040 0 0 0 0.16 0.16 {layer=4}
T {below pair} 8200 0 0 0 0.16 0.16 {layer=4}
T {below pair} 8360 0 0 0 0.16 0.16 {layer=4}
T {mirror} 8520 0 0 0 0.16 0.16 {layer=4}
T {mirror} 8680 0 0 0 0.16 0.16 {layer=4}
T {second stage, rail to rail} 8840 0 0 0 0.16 0.16 {layer=4}
T {20 nA load} 9000 0 0 0 0.16 0.16 {layer=4}
T {Lock comparator} 9400 -1400 0 0 0.5 0.5 {}
T {lock tail, 20 nA} 9360 0 0 0 0.16 0.16 {layer=4}
T {lock pair} 9520 0 0 0 0.16 0.16 {layer=4}
T {lock pair} 9680 0 0 0 0.16 0.16 {layer=4}
T {mirror} 9840 0 0 0 0.16 0.16 {layer=4}
T {mirror} 10000 0 0 0 0.16 0.16 {layer=4}
T {second stage} 10160 0 0 0 0.16 0.16 {layer=4}
T {20 nA load} 10320 0 0 0 0.16 0.16 {layer=4}
T {acquired driver} 10480 0 0 0 0.16 0.16 {layer=4}
T {Forced-acquisition timer} 10960 -1400 0 0 0.5 0.5 {}
T {timer current, 50 nA} 10920 0 0 0 0.16 0.16 {layer=4}
T {charges while slc is high} 11080 0 0 0 0.16 0.16 {layer=4}
T {clears while slc is low} 11240 0 0 0 0.16 0.16 {layer=4}
T {1 pF: about 10 us at tt, so the
fast corner stays above 6 us} 11400 0 0 0 0.16 0.16 {layer=4}
T {timer threshold} 11720 0 0 0 0.16 0.16 {layer=4}
T {fast while blank, forced or below} 12040 0 0 0 0.16 0.16 {layer=4}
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
C {sg13g2_pr/rhigh.sym} 160 0 0 0 {name=RS2
w=1e-6
l=83e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MK
l=8u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MC0
l=4u
w=10u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MC1
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MC2
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MC3
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MC4
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MC5
l=4u
w=7.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=MC6
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MC7
l=2u
w=48u
ng=24
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MF0
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=MF1
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 2480 0 0 0 {name=CF1
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MF2
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MF3
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 0 0 0 {name=MF4
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MF5
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 3280 0 0 0 {name=CF5
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 0 0 0 {name=MF6
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MF7
l=1u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 3760 0 0 0 {name=CF7
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 0 0 0 {name=MS0
l=10u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 0 0 0 {name=MS1
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 0 0 0 {name=MS2
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MS3
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 0 0 0 {name=MS4
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 0 0 0 {name=MS5
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 0 0 0 {name=MS6
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5440 0 0 0 {name=MU1
l=5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MU2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 0 0 0 {name=MD1
l=5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 0 0 0 {name=MD2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 0 0 0 {name=MU3
l=2u
w=8u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6240 0 0 0 {name=MU4
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=MD3
l=2u
w=8u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 0 0 0 {name=MD4
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 6720 0 0 0 {name=CH
w=81.6e-6
l=81.6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7080 0 0 0 {name=MT0
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/rhigh.sym} 7240 0 0 0 {name=RT
w=1e-6
l=178e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 0 0 0 {name=MT1
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 0 0 0 {name=MT2
l=2u
w=40u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7720 0 0 0 {name=MT3
l=6.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 8080 0 0 0 {name=MB0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 8240 0 0 0 {name=MB1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 0 0 0 {name=MB2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8560 0 0 0 {name=MB3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8720 0 0 0 {name=MB4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8880 0 0 0 {name=MB5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9040 0 0 0 {name=MB6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9400 0 0 0 {name=ML0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9560 0 0 0 {name=ML1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9720 0 0 0 {name=ML2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9880 0 0 0 {name=ML3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 10040 0 0 0 {name=ML4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 10200 0 0 0 {name=ML5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10360 0 0 0 {name=ML6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 10520 0 0 0 {name=Xlockbuf VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 10960 0 0 0 {name=MR0
l=4u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 11120 0 0 0 {name=MR1
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11280 0 0 0 {name=MR2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 11440 0 0 0 {name=CR
w=25.8e-6
l=25.8e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 11600 0 0 0 {name=Xslcinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 11760 0 0 0 {name=Xtiminv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 11920 0 0 0 {name=Xforinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 12080 0 0 0 {name=Xfastnor VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 12320 0 0 0 {name=Xfastinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 340 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -30 2 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 0 2 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 0 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -30 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1660 -30 2 0 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 -30 2 0 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 0 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 0 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2480 30 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2660 -30 2 0 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2660 0 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2980 -30 2 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2980 0 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 0 2 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3460 -30 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3460 0 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 0 2 0 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4140 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4140 0 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4300 0 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4460 0 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 -30 2 0 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 0 2 0 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4780 -30 2 0 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4780 0 2 0 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4940 -30 2 0 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4940 0 2 0 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5100 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5100 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5460 -30 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5460 0 2 0 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5620 0 2 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5780 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5780 0 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5940 0 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6100 -30 2 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6100 0 2 0 {name=l56 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6260 0 2 0 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 0 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6580 0 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7100 0 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7240 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7420 -30 2 0 {name=l64 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7420 0 2 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7580 -30 2 0 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7580 0 2 0 {name=l67 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7740 -30 2 0 {name=l68 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7740 0 2 0 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8100 30 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8100 0 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8260 0 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8420 0 2 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8580 -30 2 0 {name=l74 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8580 0 2 0 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8740 -30 2 0 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8740 0 2 0 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8900 -30 2 0 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8900 0 2 0 {name=l79 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9060 30 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9060 0 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9420 30 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9420 0 2 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9580 0 2 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9740 0 2 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9900 -30 2 0 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9900 0 2 0 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10060 -30 2 0 {name=l88 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10060 0 2 0 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10220 -30 2 0 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10220 0 2 0 {name=l91 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10380 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10380 0 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10980 -30 2 0 {name=l94 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10980 0 2 0 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11140 0 2 0 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11300 30 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11300 0 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11440 30 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8900 324 0 0 {name=l100 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 8540 348 0 0 {name=l101 sig_type=std_logic lab=below_mirror}
C {devices/lab_pin.sym} 8740 372 0 0 {name=l102 sig_type=std_logic lab=below_stage}
C {devices/lab_pin.sym} 8260 396 0 0 {name=l103 sig_type=std_logic lab=below_tail}
C {devices/lab_pin.sym} 1500 444 0 0 {name=l104 sig_type=std_logic lab=clamp_gate}
C {devices/lab_pin.sym} 860 468 0 0 {name=l105 sig_type=std_logic lab=clamp_sense}
C {devices/lab_pin.sym} 700 492 0 0 {name=l106 sig_type=std_logic lab=clamp_tail}
C {devices/lab_pin.sym} 6580 516 0 0 {name=l107 sig_type=std_logic lab=down_fast}
C {devices/lab_pin.sym} 5940 540 0 0 {name=l108 sig_type=std_logic lab=down_slow}
C {devices/lab_pin.sym} 6540 564 0 0 {name=l109 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 6220 588 0 0 {name=l110 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 11980 612 0 0 {name=l111 sig_type=std_logic lab=forced}
C {devices/lab_pin.sym} 11820 636 0 0 {name=l112 sig_type=std_logic lab=forced_b}
C {devices/lab_pin.sym} 5620 660 0 0 {name=l113 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3460 684 0 0 {name=l114 sig_type=std_logic lab=hold_below}
C {devices/lab_pin.sym} 2980 708 0 0 {name=l115 sig_type=std_logic lab=hold_lock}
C {devices/lab_pin.sym} 2660 732 0 0 {name=l116 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 2180 756 0 0 {name=l117 sig_type=std_logic lab=hold_servo}
C {devices/lab_pin.sym} 10220 804 0 0 {name=l118 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 9860 828 0 0 {name=l119 sig_type=std_logic lab=lock_mirror}
C {devices/lab_pin.sym} 10060 852 0 0 {name=l120 sig_type=std_logic lab=lock_stage}
C {devices/lab_pin.sym} 9580 876 0 0 {name=l121 sig_type=std_logic lab=lock_tail}
C {devices/lab_pin.sym} 4740 900 0 0 {name=l122 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 4940 924 0 0 {name=l123 sig_type=std_logic lab=lower_n}
C {devices/lab_pin.sym} 4580 1044 0 0 {name=l124 sig_type=std_logic lab=raise}
C {devices/lab_pin.sym} 4300 1068 0 0 {name=l125 sig_type=std_logic lab=servo_tail}
C {devices/lab_pin.sym} 5900 1116 0 0 {name=l126 sig_type=std_logic lab=slc_b}
C {devices/lab_pin.sym} 7380 1140 0 0 {name=l127 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 7100 1164 0 0 {name=l128 sig_type=std_logic lab=source_tail}
C {devices/lab_pin.sym} 160 1188 0 0 {name=l129 sig_type=std_logic lab=tap_lock}
C {devices/lab_pin.sym} 0 1212 0 0 {name=l130 sig_type=std_logic lab=tap_servo}
C {devices/lab_pin.sym} 11140 1236 0 0 {name=l131 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 10980 1260 0 0 {name=l132 sig_type=std_logic lab=timer_source}
C {devices/lab_pin.sym} 6100 1284 0 0 {name=l133 sig_type=std_logic lab=up_fast}
C {devices/lab_pin.sym} 5460 1308 0 0 {name=l134 sig_type=std_logic lab=up_slow}
