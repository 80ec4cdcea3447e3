v {xschem version=3.4.6 file_version=1.2
* ============================================================================
* gigrx_ambient.sch    ambient-light servo with its enable
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 19960 0 19940 0 {lab=below}
N 20040 0 20060 0 {lab=below_b}
N 20240 -20 20220 -20 {lab=lock}
N 20240 20 20180 20 {lab=below_b}
N 20360 0 20380 0 {lab=settle}
N 20640 0 20620 0 {lab=lift}
N 20720 0 20740 0 {lab=lift_b}
N 20920 -20 20900 -20 {lab=below}
N 20920 20 20860 20 {lab=lift_b}
N 21040 0 21060 0 {lab=unsettle}
N 21300 -20 21280 -20 {lab=unsettle}
N 21300 20 21240 20 {lab=acquired_b}
N 21420 0 21440 0 {lab=acquired}
N 21680 -20 21660 -20 {lab=settle}
N 21680 20 21620 20 {lab=acquired}
N 21800 0 21820 0 {lab=acquired_b}
N 23480 0 23460 0 {lab=slc}
N 23560 0 23580 0 {lab=slc_b}
N 23780 0 23760 0 {lab=timer}
N 23860 0 23880 0 {lab=forced_b}
N 24080 0 24060 0 {lab=forced_b}
N 24160 0 24180 0 {lab=forced}
N 24360 -40 24340 -40 {lab=blank}
N 24360 0 24320 0 {lab=forced}
N 24360 40 24300 40 {lab=below}
N 24480 0 24500 0 {lab=fast_b}
N 24760 0 24740 0 {lab=fast_b}
N 24840 0 24860 0 {lab=fast}
N 21440 0 21440 300 {lab=acquired}
N 21620 20 21620 300 {lab=acquired}
N -200 300 21620 300 {lab=acquired}
N 21240 20 21240 324 {lab=acquired_b}
N 21820 0 21820 324 {lab=acquired_b}
N 21240 324 21820 324 {lab=acquired_b}
N 1080 0 1080 348 {lab=amb_en}
N 1980 0 1980 348 {lab=amb_en}
N 2580 0 2580 348 {lab=amb_en}
N 2880 0 2880 348 {lab=amb_en}
N 3780 0 3780 348 {lab=amb_en}
N 4080 0 4080 348 {lab=amb_en}
N 14180 0 14180 348 {lab=amb_en}
N -200 348 14180 348 {lab=amb_en}
N 1380 0 1380 372 {lab=amb_en_b}
N 1680 0 1680 372 {lab=amb_en_b}
N 2280 0 2280 372 {lab=amb_en_b}
N 3180 0 3180 372 {lab=amb_en_b}
N 3480 0 3480 372 {lab=amb_en_b}
N -200 372 3480 372 {lab=amb_en_b}
N 3520 -30 3520 -396 {lab=below}
N 17420 -30 17420 -396 {lab=below}
N 20900 -20 20900 -396 {lab=below}
N 17120 30 17120 396 {lab=below}
N 19940 0 19940 396 {lab=below}
N 24300 40 24300 396 {lab=below}
N 3520 -396 25580 -396 {lab=below}
N 25580 -396 25580 396 {lab=below}
N 17120 396 25580 396 {lab=below}
N 20060 0 20060 420 {lab=below_b}
N 20180 20 20180 420 {lab=below_b}
N 20060 420 20180 420 {lab=below_b}
N 15920 -30 15920 -444 {lab=below_mirror}
N 16520 30 16520 444 {lab=below_mirror}
N 16480 0 16480 444 {lab=below_mirror}
N 16780 0 16780 444 {lab=below_mirror}
N 15920 -444 25620 -444 {lab=below_mirror}
N 25620 -444 25620 444 {lab=below_mirror}
N 16480 444 25620 444 {lab=below_mirror}
N 16220 -30 16220 -468 {lab=below_stage}
N 3820 30 3820 468 {lab=below_stage}
N 16820 30 16820 468 {lab=below_stage}
N 17080 0 17080 468 {lab=below_stage}
N 16220 -468 25640 -468 {lab=below_stage}
N 25640 -468 25640 468 {lab=below_stage}
N 3820 468 25640 468 {lab=below_stage}
N 15620 -30 15620 -492 {lab=below_tail}
N 15920 30 15920 492 {lab=below_tail}
N 16220 30 16220 492 {lab=below_tail}
N 15620 -492 25660 -492 {lab=below_tail}
N 25660 -492 25660 492 {lab=below_tail}
N 15920 492 25660 492 {lab=below_tail}
N 24340 -40 24340 -516 {lab=blank}
N 24340 -516 25680 -516 {lab=blank}
N 25680 -516 25680 516 {lab=blank}
N -200 516 25680 516 {lab=blank}
N 12520 -30 12520 -540 {lab=down_fast}
N 12820 30 12820 540 {lab=down_fast}
N 12520 -540 25700 -540 {lab=down_fast}
N 25700 -540 25700 540 {lab=down_fast}
N 12820 540 25700 540 {lab=down_fast}
N 11320 -30 11320 -564 {lab=down_slow}
N 11620 30 11620 564 {lab=down_slow}
N 11320 -564 25720 -564 {lab=down_slow}
N 25720 -564 25720 564 {lab=down_slow}
N 11620 564 25720 564 {lab=down_slow}
N 12780 0 12780 588 {lab=fast}
N 24860 0 24860 588 {lab=fast}
N 12780 588 24860 588 {lab=fast}
N 12180 0 12180 612 {lab=fast_b}
N 24500 0 24500 612 {lab=fast_b}
N 24740 0 24740 612 {lab=fast_b}
N 12180 612 24740 612 {lab=fast_b}
N 24180 0 24180 636 {lab=forced}
N 24320 0 24320 636 {lab=forced}
N 24180 636 24320 636 {lab=forced}
N 23880 0 23880 660 {lab=forced_b}
N 24060 0 24060 660 {lab=forced_b}
N 23880 660 24060 660 {lab=forced_b}
N 11620 -30 11620 -684 {lab=hold}
N 12820 -30 12820 -684 {lab=hold}
N 13100 -30 13100 -684 {lab=hold}
N 11020 30 11020 684 {lab=hold}
N 12220 30 12220 684 {lab=hold}
N 13580 0 13580 684 {lab=hold}
N 11620 -684 25820 -684 {lab=hold}
N 25820 -684 25820 684 {lab=hold}
N 11020 684 25820 684 {lab=hold}
N 7920 -30 7920 -708 {lab=hold_below}
N 7620 30 7620 708 {lab=hold_below}
N 15880 0 15880 708 {lab=hold_below}
N 7920 -708 25840 -708 {lab=hold_below}
N 25840 -708 25840 708 {lab=hold_below}
N 7620 708 25840 708 {lab=hold_below}
N 6720 -30 6720 -732 {lab=hold_lock}
N 7000 -30 7000 -732 {lab=hold_lock}
N 6420 30 6420 732 {lab=hold_lock}
N 7320 30 7320 732 {lab=hold_lock}
N 18180 0 18180 732 {lab=hold_lock}
N 6720 -732 25860 -732 {lab=hold_lock}
N 25860 -732 25860 732 {lab=hold_lock}
N 6420 732 25860 732 {lab=hold_lock}
N 6120 -30 6120 -756 {lab=hold_ref}
N 5820 30 5820 756 {lab=hold_ref}
N 8980 0 8980 756 {lab=hold_ref}
N 16180 0 16180 756 {lab=hold_ref}
N 18480 0 18480 756 {lab=hold_ref}
N 6120 -756 25880 -756 {lab=hold_ref}
N 25880 -756 25880 756 {lab=hold_ref}
N 5820 756 25880 756 {lab=hold_ref}
N 4920 -30 4920 -780 {lab=hold_servo}
N 5200 -30 5200 -780 {lab=hold_servo}
N 4620 30 4620 780 {lab=hold_servo}
N 5520 30 5520 780 {lab=hold_servo}
N 8680 0 8680 780 {lab=hold_servo}
N 4920 -780 25900 -780 {lab=hold_servo}
N 25900 -780 25900 780 {lab=hold_servo}
N 4620 780 25900 780 {lab=hold_servo}
N 6080 0 6080 804 {lab=inr}
N -200 804 6080 804 {lab=inr}
N 5480 0 5480 828 {lab=lift}
N 7280 0 7280 828 {lab=lift}
N 20620 0 20620 828 {lab=lift}
N -200 828 20620 828 {lab=lift}
N 20740 0 20740 852 {lab=lift_b}
N 20860 20 20860 852 {lab=lift_b}
N 20740 852 20860 852 {lab=lift_b}
N 19720 -30 19720 -876 {lab=lock}
N 20220 -20 20220 -876 {lab=lock}
N 4120 30 4120 876 {lab=lock}
N 19420 30 19420 876 {lab=lock}
N 19720 -876 25980 -876 {lab=lock}
N 25980 -876 25980 876 {lab=lock}
N 4120 876 25980 876 {lab=lock}
N 18220 -30 18220 -900 {lab=lock_mirror}
N 18820 30 18820 900 {lab=lock_mirror}
N 18780 0 18780 900 {lab=lock_mirror}
N 19080 0 19080 900 {lab=lock_mirror}
N 18220 -900 26000 -900 {lab=lock_mirror}
N 26000 -900 26000 900 {lab=lock_mirror}
N 18780 900 26000 900 {lab=lock_mirror}
N 18520 -30 18520 -924 {lab=lock_stage}
N 19120 30 19120 924 {lab=lock_stage}
N 19380 0 19380 924 {lab=lock_stage}
N 18520 -924 26020 -924 {lab=lock_stage}
N 26020 -924 26020 924 {lab=lock_stage}
N 19120 924 26020 924 {lab=lock_stage}
N 17920 -30 17920 -948 {lab=lock_tail}
N 18220 30 18220 948 {lab=lock_tail}
N 18520 30 18520 948 {lab=lock_tail}
N 17920 -948 26040 -948 {lab=lock_tail}
N 26040 -948 26040 948 {lab=lock_tail}
N 18220 948 26040 948 {lab=lock_tail}
N 9020 -30 9020 -972 {lab=lower}
N 9620 30 9620 972 {lab=lower}
N 9580 0 9580 972 {lab=lower}
N 9880 0 9880 972 {lab=lower}
N 9020 -972 26060 -972 {lab=lower}
N 26060 -972 26060 972 {lab=lower}
N 9580 972 26060 972 {lab=lower}
N 10220 -30 10220 -996 {lab=lower_n}
N 9920 30 9920 996 {lab=lower_n}
N 10180 0 10180 996 {lab=lower_n}
N 11280 0 11280 996 {lab=lower_n}
N 12480 0 12480 996 {lab=lower_n}
N 10220 -996 26080 -996 {lab=lower_n}
N 26080 -996 26080 996 {lab=lower_n}
N 9920 996 26080 996 {lab=lower_n}
N 1120 -30 1120 -1020 {lab=nbias}
N 1420 -30 1420 -1020 {lab=nbias}
N 1120 -1020 26100 -1020 {lab=nbias}
N 26100 -1020 26100 1020 {lab=nbias}
N -200 1020 26100 1020 {lab=nbias}
N 1720 -30 1720 -1044 {lab=nbias_amb}
N 580 0 580 1044 {lab=nbias_amb}
N 1120 30 1120 1044 {lab=nbias_amb}
N 1420 30 1420 1044 {lab=nbias_amb}
N 8380 0 8380 1044 {lab=nbias_amb}
N 15580 0 15580 1044 {lab=nbias_amb}
N 17380 0 17380 1044 {lab=nbias_amb}
N 17880 0 17880 1044 {lab=nbias_amb}
N 19680 0 19680 1044 {lab=nbias_amb}
N 1720 -1044 26120 -1044 {lab=nbias_amb}
N 26120 -1044 26120 1044 {lab=nbias_amb}
N 580 1044 26120 1044 {lab=nbias_amb}
N 0 -330 0 -1068 {lab=out}
N -120 -330 -120 -360 {lab=out}
N -120 -360 0 -360 {lab=out}
N 0 -270 0 -30 {lab=string_top}
N -120 -270 -120 -240 {lab=string_top}
N -120 -240 0 -240 {lab=string_top}
N -40 -300 -40 348 {lab=amb_en}
N -160 -300 -160 372 {lab=amb_en_b}
N 120 120 120 90 {lab=tap_servo}
N 120 90 0 90 {lab=tap_servo}
N 80 150 80 372 {lab=amb_en_b}
N 0 -1068 26140 -1068 {lab=out}
N 26140 -1068 26140 1068 {lab=out}
N -200 1068 26140 1068 {lab=out}
N 14820 30 14820 1092 {lab=pd}
N -200 1092 14820 1092 {lab=pd}
N 2020 -30 2020 -1116 {lab=pgate}
N 2320 -30 2320 -1116 {lab=pgate}
N 2020 -1116 26180 -1116 {lab=pgate}
N 26180 -1116 26180 1116 {lab=pgate}
N -200 1116 26180 1116 {lab=pgate}
N 2020 30 2020 1140 {lab=pgate_amb}
N 2320 30 2320 1140 {lab=pgate_amb}
N 2620 30 2620 1140 {lab=pgate_amb}
N 4580 0 4580 1140 {lab=pgate_amb}
N 5780 0 5780 1140 {lab=pgate_amb}
N 6380 0 6380 1140 {lab=pgate_amb}
N 7580 0 7580 1140 {lab=pgate_amb}
N 15080 0 15080 1140 {lab=pgate_amb}
N 22300 0 22300 1140 {lab=pgate_amb}
N 2020 1140 22300 1140 {lab=pgate_amb}
N 8720 -30 8720 -1164 {lab=raise}
N 9320 30 9320 1164 {lab=raise}
N 9280 0 9280 1164 {lab=raise}
N 10680 0 10680 1164 {lab=raise}
N 11880 0 11880 1164 {lab=raise}
N 8720 -1164 26220 -1164 {lab=raise}
N 26220 -1164 26220 1164 {lab=raise}
N 9280 1164 26220 1164 {lab=raise}
N 8420 -30 8420 -1188 {lab=servo_tail}
N 8720 30 8720 1188 {lab=servo_tail}
N 9020 30 9020 1188 {lab=servo_tail}
N 8420 -1188 26240 -1188 {lab=servo_tail}
N 26240 -1188 26240 1188 {lab=servo_tail}
N 8720 1188 26240 1188 {lab=servo_tail}
N 21660 -20 21660 -1212 {lab=settle}
N 20380 0 20380 1212 {lab=settle}
N 21660 -1212 26260 -1212 {lab=settle}
N 26260 -1212 26260 1212 {lab=settle}
N 20380 1212 26260 1212 {lab=settle}
N 10980 0 10960 0 {lab=zero_b}
N 23460 0 23460 1236 {lab=slc}
N -200 1236 23460 1236 {lab=slc}
N 11580 0 11560 0 {lab=zero}
N 11580 1260 11600 1260 {lab=slc_b}
N 22600 0 22600 1260 {lab=slc_b}
N 22900 0 22880 0 {lab=zero}
N 23580 0 23580 1260 {lab=slc_b}
N 11580 1260 23580 1260 {lab=slc_b}
N 13620 -30 13620 -1284 {lab=source_drain}
N 2920 30 2920 1284 {lab=source_drain}
N 14520 30 14520 1284 {lab=source_drain}
N 14480 0 14480 1284 {lab=source_drain}
N 14780 0 14780 1284 {lab=source_drain}
N 15120 30 15120 1284 {lab=source_drain}
N 13620 -1284 26320 -1284 {lab=source_drain}
N 26320 -1284 26320 1284 {lab=source_drain}
N 2920 1284 26320 1284 {lab=source_drain}
N 14220 -30 14220 -1308 {lab=source_foot}
N 13900 30 13900 1308 {lab=source_foot}
N 14220 -1308 26340 -1308 {lab=source_foot}
N 26340 -1308 26340 1308 {lab=source_foot}
N 13900 1308 26340 1308 {lab=source_foot}
N 13900 -30 13900 -1332 {lab=source_tail}
N 13620 30 13620 1332 {lab=source_tail}
N 13900 -1332 26360 -1332 {lab=source_tail}
N 26360 -1332 26360 1332 {lab=source_tail}
N 13620 1332 26360 1332 {lab=source_tail}
N 620 -30 620 -1356 {lab=tap_lock}
N 300 30 300 1356 {lab=tap_lock}
N 6680 0 6680 1356 {lab=tap_lock}
N 620 -1356 26380 -1356 {lab=tap_lock}
N 26380 -1356 26380 1356 {lab=tap_lock}
N 300 1356 26380 1356 {lab=tap_lock}
N 300 -30 300 -1380 {lab=tap_servo}
N 0 30 0 1380 {lab=tap_servo}
N 4880 0 4880 1380 {lab=tap_servo}
N 7880 0 7880 1380 {lab=tap_servo}
N 300 -1380 26400 -1380 {lab=tap_servo}
N 26400 -1380 26400 1380 {lab=tap_servo}
N 0 1380 26400 1380 {lab=tap_servo}
N 3220 -30 3220 -1404 {lab=timer}
N 22940 -30 22940 -1404 {lab=timer}
N 23220 -30 23220 -1404 {lab=timer}
N 22640 30 22640 1404 {lab=timer}
N 23760 0 23760 1404 {lab=timer}
N 3220 -1404 26420 -1404 {lab=timer}
N 26420 -1404 26420 1404 {lab=timer}
N 22640 1404 26420 1404 {lab=timer}
N 22640 -30 22640 -1428 {lab=timer_source}
N 22340 30 22340 1428 {lab=timer_source}
N 22640 -1428 26440 -1428 {lab=timer_source}
N 26440 -1428 26440 1428 {lab=timer_source}
N 22340 1428 26440 1428 {lab=timer_source}
N 21280 -20 21280 -1452 {lab=unsettle}
N 21060 0 21060 1452 {lab=unsettle}
N 21280 -1452 26460 -1452 {lab=unsettle}
N 26460 -1452 26460 1452 {lab=unsettle}
N 21060 1452 26460 1452 {lab=unsettle}
N 12220 -30 12220 -1476 {lab=up_fast}
N 11920 30 11920 1476 {lab=up_fast}
N 12220 -1476 26480 -1476 {lab=up_fast}
N 26480 -1476 26480 1476 {lab=up_fast}
N 11920 1476 26480 1476 {lab=up_fast}
N 11020 -30 11020 -1500 {lab=up_slow}
N 10720 30 10720 1500 {lab=up_slow}
N 11020 -1500 26500 -1500 {lab=up_slow}
N 26500 -1500 26500 1500 {lab=up_slow}
N 10720 1500 26500 1500 {lab=up_slow}
T {Level string} 0 -1400 0 0 0.5 0.5 {}
T {Enable} 1100 -1400 0 0 0.5 0.5 {}
T {Bottom holds} 4600 -1400 0 0 0.5 0.5 {}
T {Servo comparator} 8400 -1400 0 0 0.5 0.5 {}
T {Hold charge paths} 10700 -1400 0 0 0.5 0.5 {}
T {Ambient source} 13600 -1400 0 0 0.5 0.5 {}
T {Below comparator} 15600 -1400 0 0 0.5 0.5 {}
T {Lock comparator} 17900 -1400 0 0 0.5 0.5 {}
T {Forced-acquisition timer} 22320 -1400 0 0 0.5 0.5 {}
T {Delta, 64 k: 16 mV at tt, 10 mV at ff_hot;
above the 4 mV replica offset and the
servo offset, under a quarter of the threshold} 40 -25 0 0 0.15 0.15 {layer=4}
T {116 k: lock tap 45 mV below out} 340 -25 0 0 0.15 0.15 {layer=4}
T {string switch: off, it leaves about 6 fF
on out in place of 41 fF; 8 um keeps it
under 5 % of RS1 at ss_cold; drain on out} 40 -365 0 0 0.15 0.15 {layer=4}
T {2 um: conducts only while out is
high, on ones and in overload;
drain on out} -420 -365 0 0 0.15 0.15 {layer=4}
T {string held at vss while disabled,
so no follower gate floats} 140 125 0 0 0.15 0.15 {layer=4}
T {string sink, 0.25 uA from nbias;
sets Delta and the lock level} 640 -25 0 0 0.15 0.15 {layer=4}
T {nbias switch; a transmission gate,
because nbias sits mid-rail} 1140 -25 0 0 0.15 0.15 {layer=4}
T {nbias switch} 1440 -25 0 0 0.15 0.15 {layer=4}
T {tail sinks off while disabled} 1740 -25 0 0 0.15 0.15 {layer=4}
T {pgate switch} 2040 -25 0 0 0.15 0.15 {layer=4}
T {pgate switch} 2340 -25 0 0 0.15 0.15 {layer=4}
T {sources off while disabled} 2640 -25 0 0 0.15 0.15 {layer=4}
T {source gate to vdda while disabled} 2940 -25 0 0 0.15 0.15 {layer=4}
T {timer cleared while disabled} 3240 -25 0 0 0.15 0.15 {layer=4}
T {below held low while disabled,
so no gate input floats} 3540 -25 0 0 0.15 0.15 {layer=4}
T {below stage off while disabled} 3840 -25 0 0 0.15 0.15 {layer=4}
T {lock held high while disabled, so the
power-up cell sees acquired; on lock and
not on its stage, whose pull-down drew
0.9 uA through the lock pair} 4140 -25 0 0 0.15 0.15 {layer=4}
T {5 nA hold current, long L} 4640 -25 0 0 0.15 0.15 {layer=4}
T {bottom hold of the servo tap;
follows out down fast, up at 10 mV/us} 4940 -25 0 0 0.15 0.15 {layer=4}
T {0.5 pF to vdda} 5240 -25 0 0 0.15 0.15 {layer=4}
T {held at vdda until lift: out sits below
ground while the bias comes up, and a
hold taken there would read as acquired} 5540 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 5840 -25 0 0 0.15 0.15 {layer=4}
T {reference follower on inr,
matches XMF1 and XMF5} 6140 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 6440 -25 0 0 0.15 0.15 {layer=4}
T {bottom hold of the lock tap} 6740 -25 0 0 0.15 0.15 {layer=4}
T {1.5 pF: 3 mV/us of droop, so seven
ones stay inside the lock window at ff_hot} 7040 -25 0 0 0.15 0.15 {layer=4}
T {held at vdda until lift} 7340 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 7640 -25 0 0 0.15 0.15 {layer=4}
T {eighth width: sits 60 to 90 mV higher,
so below fires only when out is well
under the target; no hold capacitor,
so below ends as soon as out is back} 7940 -25 0 0 0.15 0.15 {layer=4}
T {servo tail, 0.1 uA} 8440 -25 0 0 0.15 0.15 {layer=4}
T {servo pair, 8 um2 for offset} 8740 -25 0 0 0.15 0.15 {layer=4}
T {servo pair} 9040 -25 0 0 0.15 0.15 {layer=4}
T {raise diode} 9340 -25 0 0 0.15 0.15 {layer=4}
T {lower diode} 9640 -25 0 0 0.15 0.15 {layer=4}
T {lower side turned down} 9940 -25 0 0 0.15 0.15 {layer=4}
T {lower diode, NMOS} 10240 -25 0 0 0.15 0.15 {layer=4}
T {slow raise, 1/5: about 20 nA,
so the hold's leakage at ff_hot
takes a small share of it} 10740 -25 0 0 0.15 0.15 {layer=4}
T {on once slc has been low for the
zero delay; l = 2u against leakage at ff_hot} 11040 -25 0 0 0.15 0.15 {layer=4}
T {slow lower, matches XMU1} 11340 -25 0 0 0.15 0.15 {layer=4}
T {on once slc has been low for the zero delay} 11640 -25 0 0 0.15 0.15 {layer=4}
T {fast raise, 2 x: 0.2 uA} 11940 -25 0 0 0.15 0.15 {layer=4}
T {on while fast} 12240 -25 0 0 0.15 0.15 {layer=4}
T {fast lower, 2 x} 12540 -25 0 0 0.15 0.15 {layer=4}
T {on while fast} 12840 -25 0 0 0.15 0.15 {layer=4}
T {10 pF hold: 2 mV/us slow,
20 mV/us fast} 13140 -25 0 0 0.15 0.15 {layer=4}
T {long L: at 1 V of VDS a short device
leaks nanoamperes with the hold at 0,
which XMT2 multiplies by 20} 13640 -25 0 0 0.15 0.15 {layer=4}
T {250 k degeneration: about 65 uS at
20 uA, so the servo gain spreads less} 13940 -25 0 0 0.15 0.15 {layer=4}
T {source cut while disabled; a switch here
rather than on the hold, because each
NMOS drain on the hold leaks about
1.3 nA at ff_hot} 14240 -25 0 0 0.15 0.15 {layer=4}
T {source diode, l = 2u against leakage} 14540 -25 0 0 0.15 0.15 {layer=4}
T {20 x XMT1 into pd} 14840 -25 0 0 0.15 0.15 {layer=4}
T {keeper, 0.24 uA: XMT0 passes 20 to 30 nA
at ff_hot in the dark while the hold sits
near 70 mV, so that XMT1 and XMT2 stay off} 15140 -25 0 0 0.15 0.15 {layer=4}
T {below tail, 20 nA} 15640 -25 0 0 0.15 0.15 {layer=4}
T {below pair} 15940 -25 0 0 0.15 0.15 {layer=4}
T {below pair} 16240 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 16540 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 16840 -25 0 0 0.15 0.15 {layer=4}
T {second stage, rail to rail} 17140 -25 0 0 0.15 0.15 {layer=4}
T {20 nA load} 17440 -25 0 0 0.15 0.15 {layer=4}
T {lock tail, 20 nA} 17940 -25 0 0 0.15 0.15 {layer=4}
T {lock pair} 18240 -25 0 0 0.15 0.15 {layer=4}
T {lock pair} 18540 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 18840 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 19140 -25 0 0 0.15 0.15 {layer=4}
T {second stage} 19440 -25 0 0 0.15 0.15 {layer=4}
T {20 nA load} 19740 -25 0 0 0.15 0.15 {layer=4}
T {set: locked and not below} 20340 -25 0 0 0.15 0.15 {layer=4}
T {clear: below, or lift low at power-up} 21020 -25 0 0 0.15 0.15 {layer=4}
T {acquired is latched, because the lock
drops on long runs of ones at ff_hot} 21400 -25 0 0 0.15 0.15 {layer=4}
T {timer current, 50 nA} 22360 -25 0 0 0.15 0.15 {layer=4}
T {charges while slc is high} 22660 -25 0 0 0.15 0.15 {layer=4}
T {clears once slc has been low for the zero delay,
so a zero that only dips under the threshold
does not end a forced acquisition} 22960 -25 0 0 0.15 0.15 {layer=4}
T {1 pF: about 10 us at tt, so the
fast corner stays above 6 us} 23260 -25 0 0 0.15 0.15 {layer=4}
T {timer threshold} 23860 -25 0 0 0.15 0.15 {layer=4}
T {fast while blank, forced or below} 24460 -25 0 0 0.15 0.15 {layer=4}
T {Junction areas are left at zero, so the PDK MOS subcircuit computes them from w and ng.
Wire loads on the block boundary are carried at the top level.} -400 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 1092 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -200 1068 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 804 0 0 {name=p3 lab=inr}
C {devices/ipin.sym} -200 1236 0 0 {name=p4 lab=slc}
C {devices/ipin.sym} -200 516 0 0 {name=p5 lab=blank}
C {devices/ipin.sym} -200 828 0 0 {name=p6 lab=lift}
C {devices/opin.sym} -200 300 0 0 {name=p7 lab=acquired}
C {devices/ipin.sym} -200 1116 0 0 {name=p8 lab=pgate}
C {devices/ipin.sym} -200 1020 0 0 {name=p9 lab=nbias}
C {devices/ipin.sym} -200 348 0 0 {name=p10 lab=amb_en}
C {devices/ipin.sym} -200 372 0 0 {name=p11 lab=amb_en_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p12 lab=vdda}
C {devices/iopin.sym} -400 -150 0 0 {name=p13 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -300 0 0 {name=MI0
l=0.13u
w=8u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 0 -300 2 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -270 2 0 {name=l173 sig_type=std_logic lab=string_top}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 2 1 {name=MI1
l=0.13u
w=2u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} -120 -300 2 0 {name=l174 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MI2
l=2u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 120 150 2 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 180 2 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=ME0
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=ME1
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=ME2
l=2u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=ME3
l=0.5u
w=1u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=ME4
l=0.5u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=ME5
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=ME7
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=ME8
l=2u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=ME9
l=2u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=ME11
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 0 0 0 {name=ME10
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MF0
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MF1
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 5200 0 0 0 {name=CF1
w=18.3e-6
l=18.3e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=MF11
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 0 0 0 {name=MF2
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 0 0 0 {name=MF3
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MF4
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 0 0 0 {name=MF5
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=CF5
w=31.6e-6
l=31.6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 0 0 0 {name=MF10
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 0 0 0 {name=MF6
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 0 0 0 {name=MF7
l=1u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 0 0 0 {name=MS0
l=10u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 8700 0 0 0 {name=MS1
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MS2
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 0 0 0 {name=MS3
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=MS4
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9900 0 0 0 {name=MS5
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10200 0 0 0 {name=MS6
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 10700 0 0 0 {name=MU1
l=5u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 11000 0 0 0 {name=MU2
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 0 0 0 {name=MD1
l=5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11600 0 0 0 {name=MD2
l=8u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 11900 0 0 0 {name=MU3
l=2u
w=8u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 12200 0 0 0 {name=MU4
l=2u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 12500 0 0 0 {name=MD3
l=2u
w=8u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 12800 0 0 0 {name=MD4
l=8u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 13100 0 0 0 {name=CH
w=81.6e-6
l=81.6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 13600 0 0 0 {name=MT0
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/rhigh.sym} 13900 0 0 0 {name=RT
w=1e-6
l=178e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 14200 0 0 0 {name=ME6
l=0.5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 14500 0 0 0 {name=MT1
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 14800 0 0 0 {name=MT2
l=2u
w=40u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15100 0 0 0 {name=MT3
l=6.5u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 15600 0 0 0 {name=MB0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 15900 0 0 0 {name=MB1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 16200 0 0 0 {name=MB2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 16500 0 0 0 {name=MB3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 16800 0 0 0 {name=MB4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17100 0 0 0 {name=MB5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 17400 0 0 0 {name=MB6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 17900 0 0 0 {name=ML0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 18200 0 0 0 {name=ML1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 18500 0 0 0 {name=ML2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 18800 0 0 0 {name=ML3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 19100 0 0 0 {name=ML4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 19400 0 0 0 {name=ML5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 19700 0 0 0 {name=ML6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 20000 0 0 0 {name=Xbelowinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 20300 0 0 0 {name=Xsetand VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 20680 0 0 0 {name=Xliftinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_or2_1.sym} 20980 0 0 0 {name=Xresetor VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 21360 0 0 0 {name=Xlatchq VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 21740 0 0 0 {name=Xlatchqb VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 22320 0 0 0 {name=MR0
l=4u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 22620 0 0 0 {name=MR1
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 22920 0 0 0 {name=MR2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 23220 0 0 0 {name=CR
w=25.8e-6
l=25.8e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 23520 0 0 0 {name=Xslcinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 23820 0 0 0 {name=Xtiminv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 24120 0 0 0 {name=Xforinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 24420 0 0 0 {name=Xfastnor VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 24800 0 0 0 {name=Xfastinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 620 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2620 -30 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2620 0 2 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2920 -30 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2920 0 2 0 {name=l12 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -30 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3820 0 2 0 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4120 -30 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4120 0 2 0 {name=l20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 -30 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 0 2 0 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4920 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 0 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5520 -30 2 0 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5520 0 2 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5820 -30 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5820 0 2 0 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6120 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6120 0 2 0 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6420 -30 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6420 0 2 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6720 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 0 2 0 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7000 30 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7320 -30 2 0 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7320 0 2 0 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7620 -30 2 0 {name=l39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7620 0 2 0 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7920 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7920 0 2 0 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8420 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8420 0 2 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8720 0 2 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9020 0 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9320 -30 2 0 {name=l47 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9320 0 2 0 {name=l48 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9620 -30 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9620 0 2 0 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9920 -30 2 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9920 0 2 0 {name=l52 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10220 30 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10220 0 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10720 -30 2 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10720 0 2 0 {name=l56 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11020 0 2 0 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11320 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11320 0 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11620 0 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11920 -30 2 0 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11920 0 2 0 {name=l62 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 12220 0 2 0 {name=l63 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 12520 30 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12520 0 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12820 0 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 13100 30 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 13620 0 2 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14220 30 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14220 0 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14520 -30 2 0 {name=l71 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 14520 0 2 0 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 14820 -30 2 0 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 14820 0 2 0 {name=l74 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15120 -30 2 0 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15120 0 2 0 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15620 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15620 0 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15920 0 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16220 0 2 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16520 -30 2 0 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 16520 0 2 0 {name=l82 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 16820 -30 2 0 {name=l83 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 16820 0 2 0 {name=l84 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17120 -30 2 0 {name=l85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17120 0 2 0 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17420 30 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 17420 0 2 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 17920 30 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 17920 0 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18220 0 2 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18520 0 2 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18820 -30 2 0 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 18820 0 2 0 {name=l94 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19120 -30 2 0 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19120 0 2 0 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19420 -30 2 0 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19420 0 2 0 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19720 30 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 19720 0 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 22340 -30 2 0 {name=l101 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 22340 0 2 0 {name=l102 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 22640 0 2 0 {name=l103 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 22940 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 22940 0 2 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 23220 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 21240 324 0 0 {name=l107 sig_type=std_logic lab=acquired_b}
C {devices/lab_pin.sym} 17120 396 0 0 {name=l108 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 20060 420 0 0 {name=l109 sig_type=std_logic lab=below_b}
C {devices/lab_pin.sym} 16480 444 0 0 {name=l110 sig_type=std_logic lab=below_mirror}
C {devices/lab_pin.sym} 3820 468 0 0 {name=l111 sig_type=std_logic lab=below_stage}
C {devices/lab_pin.sym} 15920 492 0 0 {name=l112 sig_type=std_logic lab=below_tail}
C {devices/lab_pin.sym} 12820 540 0 0 {name=l113 sig_type=std_logic lab=down_fast}
C {devices/lab_pin.sym} 11620 564 0 0 {name=l114 sig_type=std_logic lab=down_slow}
C {devices/lab_pin.sym} 12780 588 0 0 {name=l115 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 12180 612 0 0 {name=l116 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 24180 636 0 0 {name=l117 sig_type=std_logic lab=forced}
C {devices/lab_pin.sym} 23880 660 0 0 {name=l118 sig_type=std_logic lab=forced_b}
C {devices/lab_pin.sym} 11020 684 0 0 {name=l119 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 7620 708 0 0 {name=l120 sig_type=std_logic lab=hold_below}
C {devices/lab_pin.sym} 6420 732 0 0 {name=l121 sig_type=std_logic lab=hold_lock}
C {devices/lab_pin.sym} 5820 756 0 0 {name=l122 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 4620 780 0 0 {name=l123 sig_type=std_logic lab=hold_servo}
C {devices/lab_pin.sym} 20740 852 0 0 {name=l124 sig_type=std_logic lab=lift_b}
C {devices/lab_pin.sym} 4120 876 0 0 {name=l125 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 18780 900 0 0 {name=l126 sig_type=std_logic lab=lock_mirror}
C {devices/lab_pin.sym} 19120 924 0 0 {name=l127 sig_type=std_logic lab=lock_stage}
C {devices/lab_pin.sym} 18220 948 0 0 {name=l128 sig_type=std_logic lab=lock_tail}
C {devices/lab_pin.sym} 9580 972 0 0 {name=l129 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 9920 996 0 0 {name=l130 sig_type=std_logic lab=lower_n}
C {devices/lab_pin.sym} 580 1044 0 0 {name=l131 sig_type=std_logic lab=nbias_amb}
C {devices/lab_pin.sym} 2020 1140 0 0 {name=l132 sig_type=std_logic lab=pgate_amb}
C {devices/lab_pin.sym} 9280 1164 0 0 {name=l133 sig_type=std_logic lab=raise}
C {devices/lab_pin.sym} 8720 1188 0 0 {name=l134 sig_type=std_logic lab=servo_tail}
C {devices/lab_pin.sym} 20380 1212 0 0 {name=l135 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 11580 1260 0 0 {name=l136 sig_type=std_logic lab=slc_b}
C {devices/lab_pin.sym} 2920 1284 0 0 {name=l137 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 13900 1308 0 0 {name=l138 sig_type=std_logic lab=source_foot}
C {devices/lab_pin.sym} 13620 1332 0 0 {name=l139 sig_type=std_logic lab=source_tail}
C {devices/lab_pin.sym} 300 1356 0 0 {name=l140 sig_type=std_logic lab=tap_lock}
C {devices/lab_pin.sym} 0 1380 0 0 {name=l141 sig_type=std_logic lab=tap_servo}
C {devices/lab_pin.sym} 22640 1404 0 0 {name=l142 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 22340 1428 0 0 {name=l143 sig_type=std_logic lab=timer_source}
C {devices/lab_pin.sym} 21060 1452 0 0 {name=l144 sig_type=std_logic lab=unsettle}
C {devices/lab_pin.sym} 11920 1476 0 0 {name=l145 sig_type=std_logic lab=up_fast}
C {devices/lab_pin.sym} 10720 1500 0 0 {name=l146 sig_type=std_logic lab=up_slow}
T {Zero delay} 27200 -1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 27200 0 0 0 {name=MZ0
l=4u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 27220 30 0 0 {name=l147 sig_type=std_logic lab=zero_source}
C {devices/lab_pin.sym} 27220 -30 2 0 {name=l148 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 27180 0 0 0 {name=l149 sig_type=std_logic lab=pgate_amb}
C {devices/lab_pin.sym} 27220 0 2 0 {name=l150 sig_type=std_logic lab=vdda}
T {delay current, 50 nA} 27240 -25 0 0 0.15 0.15 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 27500 0 0 0 {name=MZ1
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 27520 30 0 0 {name=l151 sig_type=std_logic lab=zero_timer}
C {devices/lab_pin.sym} 27520 -30 2 0 {name=l152 sig_type=std_logic lab=zero_source}
C {devices/lab_pin.sym} 27480 0 0 0 {name=l153 sig_type=std_logic lab=slc}
C {devices/lab_pin.sym} 27520 0 2 0 {name=l154 sig_type=std_logic lab=vdda}
T {charges while slc is low} 27540 -25 0 0 0.15 0.15 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 27800 0 0 0 {name=MZ2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 27820 -30 2 0 {name=l155 sig_type=std_logic lab=zero_timer}
C {devices/lab_pin.sym} 27820 30 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 27780 0 0 0 {name=l157 sig_type=std_logic lab=slc}
C {devices/lab_pin.sym} 27820 0 2 0 {name=l158 sig_type=std_logic lab=vss}
T {clears while slc is high} 27840 -25 0 0 0.15 0.15 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 28100 0 0 0 {name=MZ3
l=2u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 28120 -30 2 0 {name=l159 sig_type=std_logic lab=zero_timer}
C {devices/lab_pin.sym} 28120 30 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 28080 0 0 0 {name=l161 sig_type=std_logic lab=amb_en_b}
C {devices/lab_pin.sym} 28120 0 2 0 {name=l162 sig_type=std_logic lab=vss}
T {held low with amb low} 28140 -25 0 0 0.15 0.15 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 28400 0 0 0 {name=CZ
w=7.4e-6
l=7.4e-6
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 28400 -30 2 0 {name=l163 sig_type=std_logic lab=zero_timer}
C {devices/lab_pin.sym} 28400 30 0 0 {name=l164 sig_type=std_logic lab=vss}
T {82 fF: about 0.8 us at tt, so the
tail of a run of ones has decayed
and a two-bit zero still counts} 28440 -25 0 0 0.15 0.15 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 28700 0 0 0 {name=Xzeroinv VDD=vdda VSS=vss prefix=sg13g2_ }
N 28660 0 28640 0 {lab=zero_timer}
N 28740 0 28760 0 {lab=zero_b}
C {devices/lab_pin.sym} 28640 0 0 0 {name=l165 sig_type=std_logic lab=zero_timer}
C {devices/lab_pin.sym} 28760 0 2 0 {name=l166 sig_type=std_logic lab=zero_b}
T {delay threshold} 28700 -25 0 0 0.15 0.15 {layer=4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 29000 0 0 0 {name=Xzerobuf VDD=vdda VSS=vss prefix=sg13g2_ }
N 28960 0 28940 0 {lab=zero_b}
N 29040 0 29060 0 {lab=zero}
C {devices/lab_pin.sym} 28940 0 0 0 {name=l167 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 29060 0 2 0 {name=l168 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 10960 0 0 0 {name=l169 sig_type=std_logic lab=zero_b}
C {devices/lab_pin.sym} 11560 0 0 0 {name=l170 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 22880 0 0 0 {name=l171 sig_type=std_logic lab=zero}
