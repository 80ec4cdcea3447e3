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
N 20560 0 20540 0 {lab=below}
N 20640 0 20660 0 {lab=below_b}
N 20840 -20 20820 -20 {lab=lock}
N 20840 20 20780 20 {lab=below_b}
N 20960 0 20980 0 {lab=settle}
N 21240 0 21220 0 {lab=lift}
N 21320 0 21340 0 {lab=lift_b}
N 21520 -20 21500 -20 {lab=below}
N 21520 20 21460 20 {lab=lift_b}
N 21640 0 21660 0 {lab=unsettle}
N 21900 -20 21880 -20 {lab=unsettle}
N 21900 20 21840 20 {lab=acquired_b}
N 22020 0 22040 0 {lab=acquired}
N 22280 -20 22260 -20 {lab=settle}
N 22280 20 22220 20 {lab=acquired}
N 22400 0 22420 0 {lab=acquired_b}
N 24080 0 24060 0 {lab=slc}
N 24160 0 24180 0 {lab=slc_b}
N 24380 0 24360 0 {lab=timer}
N 24460 0 24480 0 {lab=forced_b}
N 24680 0 24660 0 {lab=forced_b}
N 24760 0 24780 0 {lab=forced}
N 24960 -40 24940 -40 {lab=blank}
N 24960 0 24920 0 {lab=forced}
N 24960 40 24900 40 {lab=below}
N 25080 0 25100 0 {lab=fast_b}
N 25360 0 25340 0 {lab=fast_b}
N 25440 0 25460 0 {lab=fast}
N 22040 0 22040 300 {lab=acquired}
N 22220 20 22220 300 {lab=acquired}
N -200 300 22220 300 {lab=acquired}
N 21840 20 21840 324 {lab=acquired_b}
N 22420 0 22420 324 {lab=acquired_b}
N 21840 324 22420 324 {lab=acquired_b}
N 1080 0 1080 348 {lab=amb_en}
N 1980 0 1980 348 {lab=amb_en}
N 2580 0 2580 348 {lab=amb_en}
N 2880 0 2880 348 {lab=amb_en}
N 3780 0 3780 348 {lab=amb_en}
N 14780 0 14780 348 {lab=amb_en}
N -200 348 14780 348 {lab=amb_en}
N 1380 0 1380 372 {lab=amb_en_b}
N 1680 0 1680 372 {lab=amb_en_b}
N 2280 0 2280 372 {lab=amb_en_b}
N 3180 0 3180 372 {lab=amb_en_b}
N 3480 0 3480 372 {lab=amb_en_b}
N 4080 0 4080 372 {lab=amb_en_b}
N -200 372 4080 372 {lab=amb_en_b}
N 3520 -30 3520 -396 {lab=below}
N 18020 -30 18020 -396 {lab=below}
N 21500 -20 21500 -396 {lab=below}
N 17720 30 17720 396 {lab=below}
N 20540 0 20540 396 {lab=below}
N 24900 40 24900 396 {lab=below}
N 3520 -396 26180 -396 {lab=below}
N 26180 -396 26180 396 {lab=below}
N 17720 396 26180 396 {lab=below}
N 6080 0 6080 420 {lab=below_b}
N 20660 0 20660 420 {lab=below_b}
N 20780 20 20780 420 {lab=below_b}
N 6080 420 20780 420 {lab=below_b}
N 16520 -30 16520 -444 {lab=below_mirror}
N 17120 30 17120 444 {lab=below_mirror}
N 17080 0 17080 444 {lab=below_mirror}
N 17380 0 17380 444 {lab=below_mirror}
N 16520 -444 26220 -444 {lab=below_mirror}
N 26220 -444 26220 444 {lab=below_mirror}
N 17080 444 26220 444 {lab=below_mirror}
N 16820 -30 16820 -468 {lab=below_stage}
N 3820 30 3820 468 {lab=below_stage}
N 17420 30 17420 468 {lab=below_stage}
N 17680 0 17680 468 {lab=below_stage}
N 16820 -468 26240 -468 {lab=below_stage}
N 26240 -468 26240 468 {lab=below_stage}
N 3820 468 26240 468 {lab=below_stage}
N 16220 -30 16220 -492 {lab=below_tail}
N 16520 30 16520 492 {lab=below_tail}
N 16820 30 16820 492 {lab=below_tail}
N 16220 -492 26260 -492 {lab=below_tail}
N 26260 -492 26260 492 {lab=below_tail}
N 16520 492 26260 492 {lab=below_tail}
N 24940 -40 24940 -516 {lab=blank}
N 24940 -516 26280 -516 {lab=blank}
N 26280 -516 26280 516 {lab=blank}
N -200 516 26280 516 {lab=blank}
N 6120 -30 6120 -540 {lab=boost}
N 5820 30 5820 540 {lab=boost}
N 6120 -540 26300 -540 {lab=boost}
N 26300 -540 26300 540 {lab=boost}
N 5820 540 26300 540 {lab=boost}
N 13120 -30 13120 -564 {lab=down_fast}
N 13420 30 13420 564 {lab=down_fast}
N 13120 -564 26320 -564 {lab=down_fast}
N 26320 -564 26320 564 {lab=down_fast}
N 13420 564 26320 564 {lab=down_fast}
N 11920 -30 11920 -588 {lab=down_slow}
N 12220 30 12220 588 {lab=down_slow}
N 11920 -588 26340 -588 {lab=down_slow}
N 26340 -588 26340 588 {lab=down_slow}
N 12220 588 26340 588 {lab=down_slow}
N 13380 0 13380 612 {lab=fast}
N 25460 0 25460 612 {lab=fast}
N 13380 612 25460 612 {lab=fast}
N 12780 0 12780 636 {lab=fast_b}
N 25100 0 25100 636 {lab=fast_b}
N 25340 0 25340 636 {lab=fast_b}
N 12780 636 25340 636 {lab=fast_b}
N 24780 0 24780 660 {lab=forced}
N 24920 0 24920 660 {lab=forced}
N 24780 660 24920 660 {lab=forced}
N 24480 0 24480 684 {lab=forced_b}
N 24660 0 24660 684 {lab=forced_b}
N 24480 684 24660 684 {lab=forced_b}
N 12220 -30 12220 -708 {lab=hold}
N 13420 -30 13420 -708 {lab=hold}
N 13700 -30 13700 -708 {lab=hold}
N 11620 30 11620 708 {lab=hold}
N 12820 30 12820 708 {lab=hold}
N 14180 0 14180 708 {lab=hold}
N 12220 -708 26440 -708 {lab=hold}
N 26440 -708 26440 708 {lab=hold}
N 11620 708 26440 708 {lab=hold}
N 8520 -30 8520 -732 {lab=hold_below}
N 8220 30 8220 732 {lab=hold_below}
N 16480 0 16480 732 {lab=hold_below}
N 8520 -732 26460 -732 {lab=hold_below}
N 26460 -732 26460 732 {lab=hold_below}
N 8220 732 26460 732 {lab=hold_below}
N 7320 -30 7320 -756 {lab=hold_lock}
N 7600 -30 7600 -756 {lab=hold_lock}
N 7020 30 7020 756 {lab=hold_lock}
N 7920 30 7920 756 {lab=hold_lock}
N 18780 0 18780 756 {lab=hold_lock}
N 7320 -756 26480 -756 {lab=hold_lock}
N 26480 -756 26480 756 {lab=hold_lock}
N 7020 756 26480 756 {lab=hold_lock}
N 6720 -30 6720 -780 {lab=hold_ref}
N 6420 30 6420 780 {lab=hold_ref}
N 9580 0 9580 780 {lab=hold_ref}
N 16780 0 16780 780 {lab=hold_ref}
N 19080 0 19080 780 {lab=hold_ref}
N 6720 -780 26500 -780 {lab=hold_ref}
N 26500 -780 26500 780 {lab=hold_ref}
N 6420 780 26500 780 {lab=hold_ref}
N 4920 -30 4920 -804 {lab=hold_servo}
N 5200 -30 5200 -804 {lab=hold_servo}
N 4620 30 4620 804 {lab=hold_servo}
N 5520 30 5520 804 {lab=hold_servo}
N 6120 30 6120 804 {lab=hold_servo}
N 9280 0 9280 804 {lab=hold_servo}
N 4920 -804 26520 -804 {lab=hold_servo}
N 26520 -804 26520 804 {lab=hold_servo}
N 4620 804 26520 804 {lab=hold_servo}
N 6680 0 6680 828 {lab=inr}
N -200 828 6680 828 {lab=inr}
N 5480 0 5480 852 {lab=lift}
N 7880 0 7880 852 {lab=lift}
N 21220 0 21220 852 {lab=lift}
N -200 852 21220 852 {lab=lift}
N 21340 0 21340 876 {lab=lift_b}
N 21460 20 21460 876 {lab=lift_b}
N 21340 876 21460 876 {lab=lift_b}
N 20320 -30 20320 -900 {lab=lock}
N 20820 -20 20820 -900 {lab=lock}
N 20020 30 20020 900 {lab=lock}
N 20320 -900 26600 -900 {lab=lock}
N 26600 -900 26600 900 {lab=lock}
N 20020 900 26600 900 {lab=lock}
N 18820 -30 18820 -924 {lab=lock_mirror}
N 19420 30 19420 924 {lab=lock_mirror}
N 19380 0 19380 924 {lab=lock_mirror}
N 19680 0 19680 924 {lab=lock_mirror}
N 18820 -924 26620 -924 {lab=lock_mirror}
N 26620 -924 26620 924 {lab=lock_mirror}
N 19380 924 26620 924 {lab=lock_mirror}
N 4120 -30 4120 -948 {lab=lock_stage}
N 19120 -30 19120 -948 {lab=lock_stage}
N 19720 30 19720 948 {lab=lock_stage}
N 19980 0 19980 948 {lab=lock_stage}
N 4120 -948 26640 -948 {lab=lock_stage}
N 26640 -948 26640 948 {lab=lock_stage}
N 19720 948 26640 948 {lab=lock_stage}
N 18520 -30 18520 -972 {lab=lock_tail}
N 18820 30 18820 972 {lab=lock_tail}
N 19120 30 19120 972 {lab=lock_tail}
N 18520 -972 26660 -972 {lab=lock_tail}
N 26660 -972 26660 972 {lab=lock_tail}
N 18820 972 26660 972 {lab=lock_tail}
N 9620 -30 9620 -996 {lab=lower}
N 10220 30 10220 996 {lab=lower}
N 10180 0 10180 996 {lab=lower}
N 10480 0 10480 996 {lab=lower}
N 9620 -996 26680 -996 {lab=lower}
N 26680 -996 26680 996 {lab=lower}
N 10180 996 26680 996 {lab=lower}
N 10820 -30 10820 -1020 {lab=lower_n}
N 10520 30 10520 1020 {lab=lower_n}
N 10780 0 10780 1020 {lab=lower_n}
N 11880 0 11880 1020 {lab=lower_n}
N 13080 0 13080 1020 {lab=lower_n}
N 10820 -1020 26700 -1020 {lab=lower_n}
N 26700 -1020 26700 1020 {lab=lower_n}
N 10520 1020 26700 1020 {lab=lower_n}
N 1120 -30 1120 -1044 {lab=nbias}
N 1420 -30 1420 -1044 {lab=nbias}
N 1120 -1044 26720 -1044 {lab=nbias}
N 26720 -1044 26720 1044 {lab=nbias}
N -200 1044 26720 1044 {lab=nbias}
N 1720 -30 1720 -1068 {lab=nbias_amb}
N 580 0 580 1068 {lab=nbias_amb}
N 1120 30 1120 1068 {lab=nbias_amb}
N 1420 30 1420 1068 {lab=nbias_amb}
N 8980 0 8980 1068 {lab=nbias_amb}
N 16180 0 16180 1068 {lab=nbias_amb}
N 17980 0 17980 1068 {lab=nbias_amb}
N 18480 0 18480 1068 {lab=nbias_amb}
N 20280 0 20280 1068 {lab=nbias_amb}
N 1720 -1068 26740 -1068 {lab=nbias_amb}
N 26740 -1068 26740 1068 {lab=nbias_amb}
N 580 1068 26740 1068 {lab=nbias_amb}
N 0 -30 0 -1092 {lab=out}
N 0 -1092 26760 -1092 {lab=out}
N 26760 -1092 26760 1092 {lab=out}
N -200 1092 26760 1092 {lab=out}
N 15420 30 15420 1116 {lab=pd}
N -200 1116 15420 1116 {lab=pd}
N 2020 -30 2020 -1140 {lab=pgate}
N 2320 -30 2320 -1140 {lab=pgate}
N 2020 -1140 26800 -1140 {lab=pgate}
N 26800 -1140 26800 1140 {lab=pgate}
N -200 1140 26800 1140 {lab=pgate}
N 2020 30 2020 1164 {lab=pgate_amb}
N 2320 30 2320 1164 {lab=pgate_amb}
N 2620 30 2620 1164 {lab=pgate_amb}
N 4580 0 4580 1164 {lab=pgate_amb}
N 5780 0 5780 1164 {lab=pgate_amb}
N 6380 0 6380 1164 {lab=pgate_amb}
N 6980 0 6980 1164 {lab=pgate_amb}
N 8180 0 8180 1164 {lab=pgate_amb}
N 15680 0 15680 1164 {lab=pgate_amb}
N 22900 0 22900 1164 {lab=pgate_amb}
N 2020 1164 22900 1164 {lab=pgate_amb}
N 9320 -30 9320 -1188 {lab=raise}
N 9920 30 9920 1188 {lab=raise}
N 9880 0 9880 1188 {lab=raise}
N 11280 0 11280 1188 {lab=raise}
N 12480 0 12480 1188 {lab=raise}
N 9320 -1188 26840 -1188 {lab=raise}
N 26840 -1188 26840 1188 {lab=raise}
N 9880 1188 26840 1188 {lab=raise}
N 9020 -30 9020 -1212 {lab=servo_tail}
N 9320 30 9320 1212 {lab=servo_tail}
N 9620 30 9620 1212 {lab=servo_tail}
N 9020 -1212 26860 -1212 {lab=servo_tail}
N 26860 -1212 26860 1212 {lab=servo_tail}
N 9320 1212 26860 1212 {lab=servo_tail}
N 22260 -20 22260 -1236 {lab=settle}
N 20980 0 20980 1236 {lab=settle}
N 22260 -1236 26880 -1236 {lab=settle}
N 26880 -1236 26880 1236 {lab=settle}
N 20980 1236 26880 1236 {lab=settle}
N 11580 0 11580 1260 {lab=slc}
N 24060 0 24060 1260 {lab=slc}
N -200 1260 24060 1260 {lab=slc}
N 12180 0 12180 1284 {lab=slc_b}
N 23200 0 23200 1284 {lab=slc_b}
N 23500 0 23500 1284 {lab=slc_b}
N 24180 0 24180 1284 {lab=slc_b}
N 12180 1284 24180 1284 {lab=slc_b}
N 14220 -30 14220 -1308 {lab=source_drain}
N 2920 30 2920 1308 {lab=source_drain}
N 15120 30 15120 1308 {lab=source_drain}
N 15080 0 15080 1308 {lab=source_drain}
N 15380 0 15380 1308 {lab=source_drain}
N 15720 30 15720 1308 {lab=source_drain}
N 14220 -1308 26940 -1308 {lab=source_drain}
N 26940 -1308 26940 1308 {lab=source_drain}
N 2920 1308 26940 1308 {lab=source_drain}
N 14820 -30 14820 -1332 {lab=source_foot}
N 14500 30 14500 1332 {lab=source_foot}
N 14820 -1332 26960 -1332 {lab=source_foot}
N 26960 -1332 26960 1332 {lab=source_foot}
N 14500 1332 26960 1332 {lab=source_foot}
N 14500 -30 14500 -1356 {lab=source_tail}
N 14220 30 14220 1356 {lab=source_tail}
N 14500 -1356 26980 -1356 {lab=source_tail}
N 26980 -1356 26980 1356 {lab=source_tail}
N 14220 1356 26980 1356 {lab=source_tail}
N 620 -30 620 -1380 {lab=tap_lock}
N 300 30 300 1380 {lab=tap_lock}
N 7280 0 7280 1380 {lab=tap_lock}
N 620 -1380 27000 -1380 {lab=tap_lock}
N 27000 -1380 27000 1380 {lab=tap_lock}
N 300 1380 27000 1380 {lab=tap_lock}
N 300 -30 300 -1404 {lab=tap_servo}
N 0 30 0 1404 {lab=tap_servo}
N 4880 0 4880 1404 {lab=tap_servo}
N 8480 0 8480 1404 {lab=tap_servo}
N 300 -1404 27020 -1404 {lab=tap_servo}
N 27020 -1404 27020 1404 {lab=tap_servo}
N 0 1404 27020 1404 {lab=tap_servo}
N 3220 -30 3220 -1428 {lab=timer}
N 23540 -30 23540 -1428 {lab=timer}
N 23820 -30 23820 -1428 {lab=timer}
N 23240 30 23240 1428 {lab=timer}
N 24360 0 24360 1428 {lab=timer}
N 3220 -1428 27040 -1428 {lab=timer}
N 27040 -1428 27040 1428 {lab=timer}
N 23240 1428 27040 1428 {lab=timer}
N 23240 -30 23240 -1452 {lab=timer_source}
N 22940 30 22940 1452 {lab=timer_source}
N 23240 -1452 27060 -1452 {lab=timer_source}
N 27060 -1452 27060 1452 {lab=timer_source}
N 22940 1452 27060 1452 {lab=timer_source}
N 21880 -20 21880 -1476 {lab=unsettle}
N 21660 0 21660 1476 {lab=unsettle}
N 21880 -1476 27080 -1476 {lab=unsettle}
N 27080 -1476 27080 1476 {lab=unsettle}
N 21660 1476 27080 1476 {lab=unsettle}
N 12820 -30 12820 -1500 {lab=up_fast}
N 12520 30 12520 1500 {lab=up_fast}
N 12820 -1500 27100 -1500 {lab=up_fast}
N 27100 -1500 27100 1500 {lab=up_fast}
N 12520 1500 27100 1500 {lab=up_fast}
N 11620 -30 11620 -1524 {lab=up_slow}
N 11320 30 11320 1524 {lab=up_slow}
N 11620 -1524 27120 -1524 {lab=up_slow}
N 27120 -1524 27120 1524 {lab=up_slow}
N 11320 1524 27120 1524 {lab=up_slow}
T {Level string} 0 -1400 0 0 0.5 0.5 {}
T {Enable} 1100 -1400 0 0 0.5 0.5 {}
T {Bottom holds} 4600 -1400 0 0 0.5 0.5 {}
T {Servo comparator} 9000 -1400 0 0 0.5 0.5 {}
T {Hold charge paths} 11300 -1400 0 0 0.5 0.5 {}
T {Ambient source} 14200 -1400 0 0 0.5 0.5 {}
T {Below comparator} 16200 -1400 0 0 0.5 0.5 {}
T {Lock comparator} 18500 -1400 0 0 0.5 0.5 {}
T {Forced-acquisition timer} 22920 -1400 0 0 0.5 0.5 {}
T {Delta, 64 k: 16 mV at tt, 10 mV at ff_hot;
above the 4 mV replica offset and the
servo offset, under a quarter of the threshold} 40 -25 0 0 0.15 0.15 {layer=4}
T {116 k: lock tap 45 mV below out} 340 -25 0 0 0.15 0.15 {layer=4}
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
T {lock held high while disabled:
the power-up cell sees acquired} 4140 -25 0 0 0.15 0.15 {layer=4}
T {5 nA hold current, long L} 4640 -25 0 0 0.15 0.15 {layer=4}
T {bottom hold of the servo tap;
follows out down fast, up at 10 mV/us} 4940 -25 0 0 0.15 0.15 {layer=4}
T {0.5 pF to vdda} 5240 -25 0 0 0.15 0.15 {layer=4}
T {held at vdda until lift: out sits below
ground while the bias comes up, and a
hold taken there would read as acquired} 5540 -25 0 0 0.15 0.15 {layer=4}
T {50 nA} 5840 -25 0 0 0.15 0.15 {layer=4}
T {while below, the hold follows out up
at 100 mV/us, so the servo stops
lowering once out is back} 6140 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 6440 -25 0 0 0.15 0.15 {layer=4}
T {reference follower on inr,
matches XMF1 and XMF5} 6740 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 7040 -25 0 0 0.15 0.15 {layer=4}
T {bottom hold of the lock tap} 7340 -25 0 0 0.15 0.15 {layer=4}
T {1.5 pF: 3 mV/us of droop, so seven
ones stay inside the lock window at ff_hot} 7640 -25 0 0 0.15 0.15 {layer=4}
T {held at vdda until lift} 7940 -25 0 0 0.15 0.15 {layer=4}
T {5 nA} 8240 -25 0 0 0.15 0.15 {layer=4}
T {eighth width: sits 60 to 90 mV higher,
so below fires only when out is well
under the target; no hold capacitor,
so below ends as soon as out is back} 8540 -25 0 0 0.15 0.15 {layer=4}
T {servo tail, 0.1 uA} 9040 -25 0 0 0.15 0.15 {layer=4}
T {servo pair, 8 um2 for offset} 9340 -25 0 0 0.15 0.15 {layer=4}
T {servo pair} 9640 -25 0 0 0.15 0.15 {layer=4}
T {raise diode} 9940 -25 0 0 0.15 0.15 {layer=4}
T {lower diode} 10240 -25 0 0 0.15 0.15 {layer=4}
T {lower side turned down} 10540 -25 0 0 0.15 0.15 {layer=4}
T {lower diode, NMOS} 10840 -25 0 0 0.15 0.15 {layer=4}
T {slow raise, 1/5: about 20 nA,
so the hold's leakage at ff_hot
takes a small share of it} 11340 -25 0 0 0.15 0.15 {layer=4}
T {on while slc is low;
l = 2u against leakage at ff_hot} 11640 -25 0 0 0.15 0.15 {layer=4}
T {slow lower, matches XMU1} 11940 -25 0 0 0.15 0.15 {layer=4}
T {on while slc is low} 12240 -25 0 0 0.15 0.15 {layer=4}
T {fast raise, 2 x: 0.2 uA} 12540 -25 0 0 0.15 0.15 {layer=4}
T {on while fast} 12840 -25 0 0 0.15 0.15 {layer=4}
T {fast lower, 2 x} 13140 -25 0 0 0.15 0.15 {layer=4}
T {on while fast} 13440 -25 0 0 0.15 0.15 {layer=4}
T {10 pF hold: 2 mV/us slow,
20 mV/us fast} 13740 -25 0 0 0.15 0.15 {layer=4}
T {long L: at 1 V of VDS a short device
leaks nanoamperes with the hold at 0,
which XMT2 multiplies by 20} 14240 -25 0 0 0.15 0.15 {layer=4}
T {250 k degeneration: about 65 uS at
20 uA, so the servo gain spreads less} 14540 -25 0 0 0.15 0.15 {layer=4}
T {source cut while disabled; a switch here
rather than on the hold, because each
NMOS drain on the hold leaks about
1.3 nA at ff_hot} 14840 -25 0 0 0.15 0.15 {layer=4}
T {source diode, l = 2u against leakage} 15140 -25 0 0 0.15 0.15 {layer=4}
T {20 x XMT1 into pd} 15440 -25 0 0 0.15 0.15 {layer=4}
T {keeper, 30 nA: takes the leakage of
XMT0 at ff_hot (about 10 nA) so that
XMT1 and XMT2 stay off in the dark} 15740 -25 0 0 0.15 0.15 {layer=4}
T {below tail, 20 nA} 16240 -25 0 0 0.15 0.15 {layer=4}
T {below pair} 16540 -25 0 0 0.15 0.15 {layer=4}
T {below pair} 16840 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 17140 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 17440 -25 0 0 0.15 0.15 {layer=4}
T {second stage, rail to rail} 17740 -25 0 0 0.15 0.15 {layer=4}
T {20 nA load} 18040 -25 0 0 0.15 0.15 {layer=4}
T {lock tail, 20 nA} 18540 -25 0 0 0.15 0.15 {layer=4}
T {lock pair} 18840 -25 0 0 0.15 0.15 {layer=4}
T {lock pair} 19140 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 19440 -25 0 0 0.15 0.15 {layer=4}
T {mirror} 19740 -25 0 0 0.15 0.15 {layer=4}
T {second stage} 20040 -25 0 0 0.15 0.15 {layer=4}
T {20 nA load} 20340 -25 0 0 0.15 0.15 {layer=4}
T {set: locked and not below} 20940 -25 0 0 0.15 0.15 {layer=4}
T {clear: below, or lift low at power-up} 21620 -25 0 0 0.15 0.15 {layer=4}
T {acquired is latched, because the lock
drops on long runs of ones at ff_hot} 22000 -25 0 0 0.15 0.15 {layer=4}
T {timer current, 50 nA} 22960 -25 0 0 0.15 0.15 {layer=4}
T {charges while slc is high} 23260 -25 0 0 0.15 0.15 {layer=4}
T {clears while slc is low} 23560 -25 0 0 0.15 0.15 {layer=4}
T {1 pF: about 10 us at tt, so the
fast corner stays above 6 us} 23860 -25 0 0 0.15 0.15 {layer=4}
T {timer threshold} 24460 -25 0 0 0.15 0.15 {layer=4}
T {fast while blank, forced or below} 25060 -25 0 0 0.15 0.15 {layer=4}
T {Junction areas are left at zero, so the PDK MOS subcircuit computes them from w and ng.
Wire loads on the block boundary are carried at the top level.} -400 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 1116 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -200 1092 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 828 0 0 {name=p3 lab=inr}
C {devices/ipin.sym} -200 1260 0 0 {name=p4 lab=slc}
C {devices/ipin.sym} -200 516 0 0 {name=p5 lab=blank}
C {devices/ipin.sym} -200 852 0 0 {name=p6 lab=lift}
C {devices/opin.sym} -200 300 0 0 {name=p7 lab=acquired}
C {devices/ipin.sym} -200 1140 0 0 {name=p8 lab=pgate}
C {devices/ipin.sym} -200 1044 0 0 {name=p9 lab=nbias}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=ME10
l=2u
w=0.5u
ng=1
model=sg13_lv_nmos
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
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 0 0 0 {name=MF8
l=40u
w=5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 0 0 0 {name=MF9
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=MF2
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 0 0 0 {name=MF3
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MF4
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 0 0 0 {name=MF5
l=1u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 7600 0 0 0 {name=CF5
w=31.6e-6
l=31.6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 0 0 0 {name=MF10
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 0 0 0 {name=MF6
l=40u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 0 0 0 {name=MF7
l=1u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MS0
l=10u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9300 0 0 0 {name=MS1
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 9600 0 0 0 {name=MS2
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9900 0 0 0 {name=MS3
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 10200 0 0 0 {name=MS4
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 10500 0 0 0 {name=MS5
l=2u
w=4u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 10800 0 0 0 {name=MS6
l=2u
w=4u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 0 0 0 {name=MU1
l=5u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 11600 0 0 0 {name=MU2
l=2u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 11900 0 0 0 {name=MD1
l=5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 12200 0 0 0 {name=MD2
l=8u
w=0.3u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 12500 0 0 0 {name=MU3
l=2u
w=8u
ng=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 12800 0 0 0 {name=MU4
l=2u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13100 0 0 0 {name=MD3
l=2u
w=8u
ng=2
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 13400 0 0 0 {name=MD4
l=8u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 13700 0 0 0 {name=CH
w=81.6e-6
l=81.6e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14200 0 0 0 {name=MT0
l=8u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/rhigh.sym} 14500 0 0 0 {name=RT
w=1e-6
l=178e-6
m=1
model=rhigh
spiceprefix=X
body=vss
b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 14800 0 0 0 {name=ME6
l=0.5u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15100 0 0 0 {name=MT1
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15400 0 0 0 {name=MT2
l=2u
w=40u
ng=20
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 15700 0 0 0 {name=MT3
l=6.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 16200 0 0 0 {name=MB0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 16500 0 0 0 {name=MB1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 16800 0 0 0 {name=MB2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17100 0 0 0 {name=MB3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17400 0 0 0 {name=MB4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 17700 0 0 0 {name=MB5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 18000 0 0 0 {name=MB6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 18500 0 0 0 {name=ML0
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 18800 0 0 0 {name=ML1
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 19100 0 0 0 {name=ML2
l=2u
w=2u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 19400 0 0 0 {name=ML3
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 19700 0 0 0 {name=ML4
l=2u
w=2u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 20000 0 0 0 {name=ML5
l=1u
w=1u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 20300 0 0 0 {name=ML6
l=50u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 20600 0 0 0 {name=Xbelowinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 20900 0 0 0 {name=Xsetand VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 21280 0 0 0 {name=Xliftinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_or2_1.sym} 21580 0 0 0 {name=Xresetor VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 21960 0 0 0 {name=Xlatchq VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 22340 0 0 0 {name=Xlatchqb VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 22920 0 0 0 {name=MR0
l=4u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_pmos.sym} 23220 0 0 0 {name=MR1
l=0.5u
w=0.5u
ng=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/sg13_lv_nmos.sym} 23520 0 0 0 {name=MR2
l=0.5u
w=0.5u
ng=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {sg13g2_pr/cap_cmim.sym} 23820 0 0 0 {name=CR
w=25.8e-6
l=25.8e-6
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 24120 0 0 0 {name=Xslcinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 24420 0 0 0 {name=Xtiminv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 24720 0 0 0 {name=Xforinv VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 25020 0 0 0 {name=Xfastnor VDD=vdda VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 25400 0 0 0 {name=Xfastinv VDD=vdda VSS=vss prefix=sg13g2_ }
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
C {devices/lab_pin.sym} 4120 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4120 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 -30 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 0 2 0 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4920 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4920 0 2 0 {name=l24 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5520 -30 2 0 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5520 0 2 0 {name=l27 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5820 -30 2 0 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5820 0 2 0 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6120 0 2 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6420 -30 2 0 {name=l31 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6420 0 2 0 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6720 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 0 2 0 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7020 -30 2 0 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7020 0 2 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7320 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7320 0 2 0 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7600 30 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7920 -30 2 0 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 7920 0 2 0 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8220 -30 2 0 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8220 0 2 0 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 8520 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8520 0 2 0 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9020 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9020 0 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9320 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9620 0 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 9920 -30 2 0 {name=l50 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 9920 0 2 0 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10220 -30 2 0 {name=l52 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10220 0 2 0 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10520 -30 2 0 {name=l54 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10520 0 2 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 10820 30 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10820 0 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11320 -30 2 0 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11320 0 2 0 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11620 0 2 0 {name=l60 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 11920 30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11920 0 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12220 0 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 12520 -30 2 0 {name=l64 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 12520 0 2 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 12820 0 2 0 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 13120 30 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 13120 0 2 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 13420 0 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 13700 30 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14220 0 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14820 30 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14820 0 2 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15120 -30 2 0 {name=l74 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15120 0 2 0 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15420 -30 2 0 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15420 0 2 0 {name=l77 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15720 -30 2 0 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 15720 0 2 0 {name=l79 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 16220 30 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16220 0 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16520 0 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 16820 0 2 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 17120 -30 2 0 {name=l84 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17120 0 2 0 {name=l85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17420 -30 2 0 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17420 0 2 0 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17720 -30 2 0 {name=l88 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 17720 0 2 0 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 18020 30 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18020 0 2 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18520 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18520 0 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 18820 0 2 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 19120 0 2 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 19420 -30 2 0 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19420 0 2 0 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19720 -30 2 0 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 19720 0 2 0 {name=l99 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20020 -30 2 0 {name=l100 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20020 0 2 0 {name=l101 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20320 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20320 0 2 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 22940 -30 2 0 {name=l104 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 22940 0 2 0 {name=l105 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 23240 0 2 0 {name=l106 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 23540 30 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 23540 0 2 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 23820 30 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 21840 324 0 0 {name=l110 sig_type=std_logic lab=acquired_b}
C {devices/lab_pin.sym} 17720 396 0 0 {name=l111 sig_type=std_logic lab=below}
C {devices/lab_pin.sym} 6080 420 0 0 {name=l112 sig_type=std_logic lab=below_b}
C {devices/lab_pin.sym} 17080 444 0 0 {name=l113 sig_type=std_logic lab=below_mirror}
C {devices/lab_pin.sym} 3820 468 0 0 {name=l114 sig_type=std_logic lab=below_stage}
C {devices/lab_pin.sym} 16520 492 0 0 {name=l115 sig_type=std_logic lab=below_tail}
C {devices/lab_pin.sym} 5820 540 0 0 {name=l116 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 13420 564 0 0 {name=l117 sig_type=std_logic lab=down_fast}
C {devices/lab_pin.sym} 12220 588 0 0 {name=l118 sig_type=std_logic lab=down_slow}
C {devices/lab_pin.sym} 13380 612 0 0 {name=l119 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 12780 636 0 0 {name=l120 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 24780 660 0 0 {name=l121 sig_type=std_logic lab=forced}
C {devices/lab_pin.sym} 24480 684 0 0 {name=l122 sig_type=std_logic lab=forced_b}
C {devices/lab_pin.sym} 11620 708 0 0 {name=l123 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 8220 732 0 0 {name=l124 sig_type=std_logic lab=hold_below}
C {devices/lab_pin.sym} 7020 756 0 0 {name=l125 sig_type=std_logic lab=hold_lock}
C {devices/lab_pin.sym} 6420 780 0 0 {name=l126 sig_type=std_logic lab=hold_ref}
C {devices/lab_pin.sym} 4620 804 0 0 {name=l127 sig_type=std_logic lab=hold_servo}
C {devices/lab_pin.sym} 21340 876 0 0 {name=l128 sig_type=std_logic lab=lift_b}
C {devices/lab_pin.sym} 20020 900 0 0 {name=l129 sig_type=std_logic lab=lock}
C {devices/lab_pin.sym} 19380 924 0 0 {name=l130 sig_type=std_logic lab=lock_mirror}
C {devices/lab_pin.sym} 19720 948 0 0 {name=l131 sig_type=std_logic lab=lock_stage}
C {devices/lab_pin.sym} 18820 972 0 0 {name=l132 sig_type=std_logic lab=lock_tail}
C {devices/lab_pin.sym} 10180 996 0 0 {name=l133 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 10520 1020 0 0 {name=l134 sig_type=std_logic lab=lower_n}
C {devices/lab_pin.sym} 580 1068 0 0 {name=l135 sig_type=std_logic lab=nbias_amb}
C {devices/lab_pin.sym} 2020 1164 0 0 {name=l136 sig_type=std_logic lab=pgate_amb}
C {devices/lab_pin.sym} 9880 1188 0 0 {name=l137 sig_type=std_logic lab=raise}
C {devices/lab_pin.sym} 9320 1212 0 0 {name=l138 sig_type=std_logic lab=servo_tail}
C {devices/lab_pin.sym} 20980 1236 0 0 {name=l139 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 12180 1284 0 0 {name=l140 sig_type=std_logic lab=slc_b}
C {devices/lab_pin.sym} 2920 1308 0 0 {name=l141 sig_type=std_logic lab=source_drain}
C {devices/lab_pin.sym} 14500 1332 0 0 {name=l142 sig_type=std_logic lab=source_foot}
C {devices/lab_pin.sym} 14220 1356 0 0 {name=l143 sig_type=std_logic lab=source_tail}
C {devices/lab_pin.sym} 300 1380 0 0 {name=l144 sig_type=std_logic lab=tap_lock}
C {devices/lab_pin.sym} 0 1404 0 0 {name=l145 sig_type=std_logic lab=tap_servo}
C {devices/lab_pin.sym} 23240 1428 0 0 {name=l146 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 22940 1452 0 0 {name=l147 sig_type=std_logic lab=timer_source}
C {devices/lab_pin.sym} 21660 1476 0 0 {name=l148 sig_type=std_logic lab=unsettle}
C {devices/lab_pin.sym} 12520 1500 0 0 {name=l149 sig_type=std_logic lab=up_fast}
C {devices/lab_pin.sym} 11320 1524 0 0 {name=l150 sig_type=std_logic lab=up_slow}
