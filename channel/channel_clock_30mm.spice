* =============================================================================
* channel_clock_30mm.spice -- generated 30 mm clock trace ladder, do not edit
* =============================================================================
* Written by `python3 -m lenmodo.channel` from the RLGC of lenmodo/channel.py.
* ret_far is the receiving die's ground in the lane bench and ret_near is tied
* to the transmitting ground.
* Lossless modes: single 50 ohm 6.5 ps/mm.
* R11 1.93 ohm/mm at DC, R12 0.2 R11 in the return, tan delta 0.02.
* 116 LC cells of 0.2586 mm (1.98 ps at 1 GHz), series and dielectric
* loss every 4 cells, 672 elements.

.subckt channel_clock_30mm near far ret_near ret_far

* near end
Cw_g_0 near ret_near 1.61001e-14
* cell 1
Lw_0 near w_1 8.40517e-11
Cw_g_1 w_1 ret_near 3.22003e-14
* cell 2
Lw_1 w_1 w_2a 8.40517e-11
Cw_g_2l w_2a ret_near 1.61001e-14
Cw_g_2r w_2b ret_1 1.61001e-14
* series loss 1
Rw_2 w_2a w_2_r 1.59724
Rw_2_s1 w_2_r w_2_s1 0.282924
Lw_2_s1 w_2_r w_2_s1 3.18779e-10
Rw_2_s2 w_2_s1 w_2b 2.67321
Lw_2_s2 w_2_s1 w_2b 4.25454e-11
Rret_2 ret_near ret_2_r 0.39931
Rret_2_s1 ret_2_r ret_2_s1 0.070731
Lret_2_s1 ret_2_r ret_2_s1 7.96947e-11
Rret_2_s2 ret_2_s1 ret_1 0.668302
Lret_2_s2 ret_2_s1 ret_1 1.06364e-11
* cell 3
Lw_2 w_2b w_3 8.40517e-11
Cw_g_3 w_3 ret_1 3.22003e-14
* cell 4
Lw_3 w_3 w_4 8.40517e-11
Cw_g_4 w_4 ret_1 3.22003e-14
* cell 5
Lw_4 w_4 w_5 8.40517e-11
Cw_g_5 w_5 ret_1 3.22003e-14
* cell 6
Lw_5 w_5 w_6a 8.40517e-11
Cw_g_6l w_6a ret_1 1.61001e-14
Cw_g_6r w_6b ret_2 1.61001e-14
* series loss 2
Rw_6 w_6a w_6_r 1.59724
Rw_6_s1 w_6_r w_6_s1 0.282924
Lw_6_s1 w_6_r w_6_s1 3.18779e-10
Rw_6_s2 w_6_s1 w_6b 2.67321
Lw_6_s2 w_6_s1 w_6b 4.25454e-11
Rret_6 ret_1 ret_6_r 0.39931
Rret_6_s1 ret_6_r ret_6_s1 0.070731
Lret_6_s1 ret_6_r ret_6_s1 7.96947e-11
Rret_6_s2 ret_6_s1 ret_2 0.668302
Lret_6_s2 ret_6_s1 ret_2 1.06364e-11
* cell 7
Lw_6 w_6b w_7 8.40517e-11
Cw_g_7 w_7 ret_2 3.22003e-14
* cell 8
Lw_7 w_7 w_8 8.40517e-11
Cw_g_8 w_8 ret_2 3.22003e-14
* cell 9
Lw_8 w_8 w_9 8.40517e-11
Cw_g_9 w_9 ret_2 3.22003e-14
* cell 10
Lw_9 w_9 w_10a 8.40517e-11
Cw_g_10l w_10a ret_2 1.61001e-14
Cw_g_10r w_10b ret_3 1.61001e-14
* series loss 3
Rw_10 w_10a w_10_r 1.59724
Rw_10_s1 w_10_r w_10_s1 0.282924
Lw_10_s1 w_10_r w_10_s1 3.18779e-10
Rw_10_s2 w_10_s1 w_10b 2.67321
Lw_10_s2 w_10_s1 w_10b 4.25454e-11
Rret_10 ret_2 ret_10_r 0.39931
Rret_10_s1 ret_10_r ret_10_s1 0.070731
Lret_10_s1 ret_10_r ret_10_s1 7.96947e-11
Rret_10_s2 ret_10_s1 ret_3 0.668302
Lret_10_s2 ret_10_s1 ret_3 1.06364e-11
* cell 11
Lw_10 w_10b w_11 8.40517e-11
Cw_g_11 w_11 ret_3 3.22003e-14
* cell 12
Lw_11 w_11 w_12 8.40517e-11
Cw_g_12 w_12 ret_3 3.22003e-14
* cell 13
Lw_12 w_12 w_13 8.40517e-11
Cw_g_13 w_13 ret_3 3.22003e-14
* cell 14
Lw_13 w_13 w_14a 8.40517e-11
Cw_g_14l w_14a ret_3 1.61001e-14
Cw_g_14r w_14b ret_4 1.61001e-14
* series loss 4
Rw_14 w_14a w_14_r 1.59724
Rw_14_s1 w_14_r w_14_s1 0.282924
Lw_14_s1 w_14_r w_14_s1 3.18779e-10
Rw_14_s2 w_14_s1 w_14b 2.67321
Lw_14_s2 w_14_s1 w_14b 4.25454e-11
Rret_14 ret_3 ret_14_r 0.39931
Rret_14_s1 ret_14_r ret_14_s1 0.070731
Lret_14_s1 ret_14_r ret_14_s1 7.96947e-11
Rret_14_s2 ret_14_s1 ret_4 0.668302
Lret_14_s2 ret_14_s1 ret_4 1.06364e-11
* cell 15
Lw_14 w_14b w_15 8.40517e-11
Cw_g_15 w_15 ret_4 3.22003e-14
* cell 16
Lw_15 w_15 w_16 8.40517e-11
Cw_g_16 w_16 ret_4 3.22003e-14
* cell 17
Lw_16 w_16 w_17 8.40517e-11
Cw_g_17 w_17 ret_4 3.22003e-14
* cell 18
Lw_17 w_17 w_18a 8.40517e-11
Cw_g_18l w_18a ret_4 1.61001e-14
Cw_g_18r w_18b ret_5 1.61001e-14
* series loss 5
Rw_18 w_18a w_18_r 1.59724
Rw_18_s1 w_18_r w_18_s1 0.282924
Lw_18_s1 w_18_r w_18_s1 3.18779e-10
Rw_18_s2 w_18_s1 w_18b 2.67321
Lw_18_s2 w_18_s1 w_18b 4.25454e-11
Rret_18 ret_4 ret_18_r 0.39931
Rret_18_s1 ret_18_r ret_18_s1 0.070731
Lret_18_s1 ret_18_r ret_18_s1 7.96947e-11
Rret_18_s2 ret_18_s1 ret_5 0.668302
Lret_18_s2 ret_18_s1 ret_5 1.06364e-11
* cell 19
Lw_18 w_18b w_19 8.40517e-11
Cw_g_19 w_19 ret_5 3.22003e-14
* cell 20
Lw_19 w_19 w_20 8.40517e-11
Cw_g_20 w_20 ret_5 3.22003e-14
* cell 21
Lw_20 w_20 w_21 8.40517e-11
Cw_g_21 w_21 ret_5 3.22003e-14
* cell 22
Lw_21 w_21 w_22a 8.40517e-11
Cw_g_22l w_22a ret_5 1.61001e-14
Cw_g_22r w_22b ret_6 1.61001e-14
* series loss 6
Rw_22 w_22a w_22_r 1.59724
Rw_22_s1 w_22_r w_22_s1 0.282924
Lw_22_s1 w_22_r w_22_s1 3.18779e-10
Rw_22_s2 w_22_s1 w_22b 2.67321
Lw_22_s2 w_22_s1 w_22b 4.25454e-11
Rret_22 ret_5 ret_22_r 0.39931
Rret_22_s1 ret_22_r ret_22_s1 0.070731
Lret_22_s1 ret_22_r ret_22_s1 7.96947e-11
Rret_22_s2 ret_22_s1 ret_6 0.668302
Lret_22_s2 ret_22_s1 ret_6 1.06364e-11
* cell 23
Lw_22 w_22b w_23 8.40517e-11
Cw_g_23 w_23 ret_6 3.22003e-14
* cell 24
Lw_23 w_23 w_24 8.40517e-11
Cw_g_24 w_24 ret_6 3.22003e-14
* cell 25
Lw_24 w_24 w_25 8.40517e-11
Cw_g_25 w_25 ret_6 3.22003e-14
* cell 26
Lw_25 w_25 w_26a 8.40517e-11
Cw_g_26l w_26a ret_6 1.61001e-14
Cw_g_26r w_26b ret_7 1.61001e-14
* series loss 7
Rw_26 w_26a w_26_r 1.59724
Rw_26_s1 w_26_r w_26_s1 0.282924
Lw_26_s1 w_26_r w_26_s1 3.18779e-10
Rw_26_s2 w_26_s1 w_26b 2.67321
Lw_26_s2 w_26_s1 w_26b 4.25454e-11
Rret_26 ret_6 ret_26_r 0.39931
Rret_26_s1 ret_26_r ret_26_s1 0.070731
Lret_26_s1 ret_26_r ret_26_s1 7.96947e-11
Rret_26_s2 ret_26_s1 ret_7 0.668302
Lret_26_s2 ret_26_s1 ret_7 1.06364e-11
* cell 27
Lw_26 w_26b w_27 8.40517e-11
Cw_g_27 w_27 ret_7 3.22003e-14
* cell 28
Lw_27 w_27 w_28 8.40517e-11
Cw_g_28 w_28 ret_7 3.22003e-14
* cell 29
Lw_28 w_28 w_29 8.40517e-11
Cw_g_29 w_29 ret_7 3.22003e-14
* cell 30
Lw_29 w_29 w_30a 8.40517e-11
Cw_g_30l w_30a ret_7 1.61001e-14
Cw_g_30r w_30b ret_8 1.61001e-14
* series loss 8
Rw_30 w_30a w_30_r 1.59724
Rw_30_s1 w_30_r w_30_s1 0.282924
Lw_30_s1 w_30_r w_30_s1 3.18779e-10
Rw_30_s2 w_30_s1 w_30b 2.67321
Lw_30_s2 w_30_s1 w_30b 4.25454e-11
Rret_30 ret_7 ret_30_r 0.39931
Rret_30_s1 ret_30_r ret_30_s1 0.070731
Lret_30_s1 ret_30_r ret_30_s1 7.96947e-11
Rret_30_s2 ret_30_s1 ret_8 0.668302
Lret_30_s2 ret_30_s1 ret_8 1.06364e-11
* cell 31
Lw_30 w_30b w_31 8.40517e-11
Cw_g_31 w_31 ret_8 3.22003e-14
* cell 32
Lw_31 w_31 w_32 8.40517e-11
Cw_g_32 w_32 ret_8 3.22003e-14
* cell 33
Lw_32 w_32 w_33 8.40517e-11
Cw_g_33 w_33 ret_8 3.22003e-14
* cell 34
Lw_33 w_33 w_34a 8.40517e-11
Cw_g_34l w_34a ret_8 1.61001e-14
Cw_g_34r w_34b ret_9 1.61001e-14
* series loss 9
Rw_34 w_34a w_34_r 1.59724
Rw_34_s1 w_34_r w_34_s1 0.282924
Lw_34_s1 w_34_r w_34_s1 3.18779e-10
Rw_34_s2 w_34_s1 w_34b 2.67321
Lw_34_s2 w_34_s1 w_34b 4.25454e-11
Rret_34 ret_8 ret_34_r 0.39931
Rret_34_s1 ret_34_r ret_34_s1 0.070731
Lret_34_s1 ret_34_r ret_34_s1 7.96947e-11
Rret_34_s2 ret_34_s1 ret_9 0.668302
Lret_34_s2 ret_34_s1 ret_9 1.06364e-11
* cell 35
Lw_34 w_34b w_35 8.40517e-11
Cw_g_35 w_35 ret_9 3.22003e-14
* cell 36
Lw_35 w_35 w_36 8.40517e-11
Cw_g_36 w_36 ret_9 3.22003e-14
* cell 37
Lw_36 w_36 w_37 8.40517e-11
Cw_g_37 w_37 ret_9 3.22003e-14
* cell 38
Lw_37 w_37 w_38a 8.40517e-11
Cw_g_38l w_38a ret_9 1.61001e-14
Cw_g_38r w_38b ret_10 1.61001e-14
* series loss 10
Rw_38 w_38a w_38_r 1.59724
Rw_38_s1 w_38_r w_38_s1 0.282924
Lw_38_s1 w_38_r w_38_s1 3.18779e-10
Rw_38_s2 w_38_s1 w_38b 2.67321
Lw_38_s2 w_38_s1 w_38b 4.25454e-11
Rret_38 ret_9 ret_38_r 0.39931
Rret_38_s1 ret_38_r ret_38_s1 0.070731
Lret_38_s1 ret_38_r ret_38_s1 7.96947e-11
Rret_38_s2 ret_38_s1 ret_10 0.668302
Lret_38_s2 ret_38_s1 ret_10 1.06364e-11
* cell 39
Lw_38 w_38b w_39 8.40517e-11
Cw_g_39 w_39 ret_10 3.22003e-14
* cell 40
Lw_39 w_39 w_40 8.40517e-11
Cw_g_40 w_40 ret_10 3.22003e-14
* cell 41
Lw_40 w_40 w_41 8.40517e-11
Cw_g_41 w_41 ret_10 3.22003e-14
* cell 42
Lw_41 w_41 w_42a 8.40517e-11
Cw_g_42l w_42a ret_10 1.61001e-14
Cw_g_42r w_42b ret_11 1.61001e-14
* series loss 11
Rw_42 w_42a w_42_r 1.59724
Rw_42_s1 w_42_r w_42_s1 0.282924
Lw_42_s1 w_42_r w_42_s1 3.18779e-10
Rw_42_s2 w_42_s1 w_42b 2.67321
Lw_42_s2 w_42_s1 w_42b 4.25454e-11
Rret_42 ret_10 ret_42_r 0.39931
Rret_42_s1 ret_42_r ret_42_s1 0.070731
Lret_42_s1 ret_42_r ret_42_s1 7.96947e-11
Rret_42_s2 ret_42_s1 ret_11 0.668302
Lret_42_s2 ret_42_s1 ret_11 1.06364e-11
* cell 43
Lw_42 w_42b w_43 8.40517e-11
Cw_g_43 w_43 ret_11 3.22003e-14
* cell 44
Lw_43 w_43 w_44 8.40517e-11
Cw_g_44 w_44 ret_11 3.22003e-14
* cell 45
Lw_44 w_44 w_45 8.40517e-11
Cw_g_45 w_45 ret_11 3.22003e-14
* cell 46
Lw_45 w_45 w_46a 8.40517e-11
Cw_g_46l w_46a ret_11 1.61001e-14
Cw_g_46r w_46b ret_12 1.61001e-14
* series loss 12
Rw_46 w_46a w_46_r 1.59724
Rw_46_s1 w_46_r w_46_s1 0.282924
Lw_46_s1 w_46_r w_46_s1 3.18779e-10
Rw_46_s2 w_46_s1 w_46b 2.67321
Lw_46_s2 w_46_s1 w_46b 4.25454e-11
Rret_46 ret_11 ret_46_r 0.39931
Rret_46_s1 ret_46_r ret_46_s1 0.070731
Lret_46_s1 ret_46_r ret_46_s1 7.96947e-11
Rret_46_s2 ret_46_s1 ret_12 0.668302
Lret_46_s2 ret_46_s1 ret_12 1.06364e-11
* cell 47
Lw_46 w_46b w_47 8.40517e-11
Cw_g_47 w_47 ret_12 3.22003e-14
* cell 48
Lw_47 w_47 w_48 8.40517e-11
Cw_g_48 w_48 ret_12 3.22003e-14
* cell 49
Lw_48 w_48 w_49 8.40517e-11
Cw_g_49 w_49 ret_12 3.22003e-14
* cell 50
Lw_49 w_49 w_50a 8.40517e-11
Cw_g_50l w_50a ret_12 1.61001e-14
Cw_g_50r w_50b ret_13 1.61001e-14
* series loss 13
Rw_50 w_50a w_50_r 1.59724
Rw_50_s1 w_50_r w_50_s1 0.282924
Lw_50_s1 w_50_r w_50_s1 3.18779e-10
Rw_50_s2 w_50_s1 w_50b 2.67321
Lw_50_s2 w_50_s1 w_50b 4.25454e-11
Rret_50 ret_12 ret_50_r 0.39931
Rret_50_s1 ret_50_r ret_50_s1 0.070731
Lret_50_s1 ret_50_r ret_50_s1 7.96947e-11
Rret_50_s2 ret_50_s1 ret_13 0.668302
Lret_50_s2 ret_50_s1 ret_13 1.06364e-11
* cell 51
Lw_50 w_50b w_51 8.40517e-11
Cw_g_51 w_51 ret_13 3.22003e-14
* cell 52
Lw_51 w_51 w_52 8.40517e-11
Cw_g_52 w_52 ret_13 3.22003e-14
* cell 53
Lw_52 w_52 w_53 8.40517e-11
Cw_g_53 w_53 ret_13 3.22003e-14
* cell 54
Lw_53 w_53 w_54a 8.40517e-11
Cw_g_54l w_54a ret_13 1.61001e-14
Cw_g_54r w_54b ret_14 1.61001e-14
* series loss 14
Rw_54 w_54a w_54_r 1.59724
Rw_54_s1 w_54_r w_54_s1 0.282924
Lw_54_s1 w_54_r w_54_s1 3.18779e-10
Rw_54_s2 w_54_s1 w_54b 2.67321
Lw_54_s2 w_54_s1 w_54b 4.25454e-11
Rret_54 ret_13 ret_54_r 0.39931
Rret_54_s1 ret_54_r ret_54_s1 0.070731
Lret_54_s1 ret_54_r ret_54_s1 7.96947e-11
Rret_54_s2 ret_54_s1 ret_14 0.668302
Lret_54_s2 ret_54_s1 ret_14 1.06364e-11
* cell 55
Lw_54 w_54b w_55 8.40517e-11
Cw_g_55 w_55 ret_14 3.22003e-14
* cell 56
Lw_55 w_55 w_56 8.40517e-11
Cw_g_56 w_56 ret_14 3.22003e-14
* cell 57
Lw_56 w_56 w_57 8.40517e-11
Cw_g_57 w_57 ret_14 3.22003e-14
* cell 58
Lw_57 w_57 w_58a 8.40517e-11
Cw_g_58l w_58a ret_14 1.61001e-14
Cw_g_58r w_58b ret_15 1.61001e-14
* series loss 15
Rw_58 w_58a w_58_r 1.59724
Rw_58_s1 w_58_r w_58_s1 0.282924
Lw_58_s1 w_58_r w_58_s1 3.18779e-10
Rw_58_s2 w_58_s1 w_58b 2.67321
Lw_58_s2 w_58_s1 w_58b 4.25454e-11
Rret_58 ret_14 ret_58_r 0.39931
Rret_58_s1 ret_58_r ret_58_s1 0.070731
Lret_58_s1 ret_58_r ret_58_s1 7.96947e-11
Rret_58_s2 ret_58_s1 ret_15 0.668302
Lret_58_s2 ret_58_s1 ret_15 1.06364e-11
* cell 59
Lw_58 w_58b w_59 8.40517e-11
Cw_g_59 w_59 ret_15 3.22003e-14
* cell 60
Lw_59 w_59 w_60 8.40517e-11
Cw_g_60 w_60 ret_15 3.22003e-14
* cell 61
Lw_60 w_60 w_61 8.40517e-11
Cw_g_61 w_61 ret_15 3.22003e-14
* cell 62
Lw_61 w_61 w_62a 8.40517e-11
Cw_g_62l w_62a ret_15 1.61001e-14
Cw_g_62r w_62b ret_16 1.61001e-14
* series loss 16
Rw_62 w_62a w_62_r 1.59724
Rw_62_s1 w_62_r w_62_s1 0.282924
Lw_62_s1 w_62_r w_62_s1 3.18779e-10
Rw_62_s2 w_62_s1 w_62b 2.67321
Lw_62_s2 w_62_s1 w_62b 4.25454e-11
Rret_62 ret_15 ret_62_r 0.39931
Rret_62_s1 ret_62_r ret_62_s1 0.070731
Lret_62_s1 ret_62_r ret_62_s1 7.96947e-11
Rret_62_s2 ret_62_s1 ret_16 0.668302
Lret_62_s2 ret_62_s1 ret_16 1.06364e-11
* cell 63
Lw_62 w_62b w_63 8.40517e-11
Cw_g_63 w_63 ret_16 3.22003e-14
* cell 64
Lw_63 w_63 w_64 8.40517e-11
Cw_g_64 w_64 ret_16 3.22003e-14
* cell 65
Lw_64 w_64 w_65 8.40517e-11
Cw_g_65 w_65 ret_16 3.22003e-14
* cell 66
Lw_65 w_65 w_66a 8.40517e-11
Cw_g_66l w_66a ret_16 1.61001e-14
Cw_g_66r w_66b ret_17 1.61001e-14
* series loss 17
Rw_66 w_66a w_66_r 1.59724
Rw_66_s1 w_66_r w_66_s1 0.282924
Lw_66_s1 w_66_r w_66_s1 3.18779e-10
Rw_66_s2 w_66_s1 w_66b 2.67321
Lw_66_s2 w_66_s1 w_66b 4.25454e-11
Rret_66 ret_16 ret_66_r 0.39931
Rret_66_s1 ret_66_r ret_66_s1 0.070731
Lret_66_s1 ret_66_r ret_66_s1 7.96947e-11
Rret_66_s2 ret_66_s1 ret_17 0.668302
Lret_66_s2 ret_66_s1 ret_17 1.06364e-11
* cell 67
Lw_66 w_66b w_67 8.40517e-11
Cw_g_67 w_67 ret_17 3.22003e-14
* cell 68
Lw_67 w_67 w_68 8.40517e-11
Cw_g_68 w_68 ret_17 3.22003e-14
* cell 69
Lw_68 w_68 w_69 8.40517e-11
Cw_g_69 w_69 ret_17 3.22003e-14
* cell 70
Lw_69 w_69 w_70a 8.40517e-11
Cw_g_70l w_70a ret_17 1.61001e-14
Cw_g_70r w_70b ret_18 1.61001e-14
* series loss 18
Rw_70 w_70a w_70_r 1.59724
Rw_70_s1 w_70_r w_70_s1 0.282924
Lw_70_s1 w_70_r w_70_s1 3.18779e-10
Rw_70_s2 w_70_s1 w_70b 2.67321
Lw_70_s2 w_70_s1 w_70b 4.25454e-11
Rret_70 ret_17 ret_70_r 0.39931
Rret_70_s1 ret_70_r ret_70_s1 0.070731
Lret_70_s1 ret_70_r ret_70_s1 7.96947e-11
Rret_70_s2 ret_70_s1 ret_18 0.668302
Lret_70_s2 ret_70_s1 ret_18 1.06364e-11
* cell 71
Lw_70 w_70b w_71 8.40517e-11
Cw_g_71 w_71 ret_18 3.22003e-14
* cell 72
Lw_71 w_71 w_72 8.40517e-11
Cw_g_72 w_72 ret_18 3.22003e-14
* cell 73
Lw_72 w_72 w_73 8.40517e-11
Cw_g_73 w_73 ret_18 3.22003e-14
* cell 74
Lw_73 w_73 w_74a 8.40517e-11
Cw_g_74l w_74a ret_18 1.61001e-14
Cw_g_74r w_74b ret_19 1.61001e-14
* series loss 19
Rw_74 w_74a w_74_r 1.59724
Rw_74_s1 w_74_r w_74_s1 0.282924
Lw_74_s1 w_74_r w_74_s1 3.18779e-10
Rw_74_s2 w_74_s1 w_74b 2.67321
Lw_74_s2 w_74_s1 w_74b 4.25454e-11
Rret_74 ret_18 ret_74_r 0.39931
Rret_74_s1 ret_74_r ret_74_s1 0.070731
Lret_74_s1 ret_74_r ret_74_s1 7.96947e-11
Rret_74_s2 ret_74_s1 ret_19 0.668302
Lret_74_s2 ret_74_s1 ret_19 1.06364e-11
* cell 75
Lw_74 w_74b w_75 8.40517e-11
Cw_g_75 w_75 ret_19 3.22003e-14
* cell 76
Lw_75 w_75 w_76 8.40517e-11
Cw_g_76 w_76 ret_19 3.22003e-14
* cell 77
Lw_76 w_76 w_77 8.40517e-11
Cw_g_77 w_77 ret_19 3.22003e-14
* cell 78
Lw_77 w_77 w_78a 8.40517e-11
Cw_g_78l w_78a ret_19 1.61001e-14
Cw_g_78r w_78b ret_20 1.61001e-14
* series loss 20
Rw_78 w_78a w_78_r 1.59724
Rw_78_s1 w_78_r w_78_s1 0.282924
Lw_78_s1 w_78_r w_78_s1 3.18779e-10
Rw_78_s2 w_78_s1 w_78b 2.67321
Lw_78_s2 w_78_s1 w_78b 4.25454e-11
Rret_78 ret_19 ret_78_r 0.39931
Rret_78_s1 ret_78_r ret_78_s1 0.070731
Lret_78_s1 ret_78_r ret_78_s1 7.96947e-11
Rret_78_s2 ret_78_s1 ret_20 0.668302
Lret_78_s2 ret_78_s1 ret_20 1.06364e-11
* cell 79
Lw_78 w_78b w_79 8.40517e-11
Cw_g_79 w_79 ret_20 3.22003e-14
* cell 80
Lw_79 w_79 w_80 8.40517e-11
Cw_g_80 w_80 ret_20 3.22003e-14
* cell 81
Lw_80 w_80 w_81 8.40517e-11
Cw_g_81 w_81 ret_20 3.22003e-14
* cell 82
Lw_81 w_81 w_82a 8.40517e-11
Cw_g_82l w_82a ret_20 1.61001e-14
Cw_g_82r w_82b ret_21 1.61001e-14
* series loss 21
Rw_82 w_82a w_82_r 1.59724
Rw_82_s1 w_82_r w_82_s1 0.282924
Lw_82_s1 w_82_r w_82_s1 3.18779e-10
Rw_82_s2 w_82_s1 w_82b 2.67321
Lw_82_s2 w_82_s1 w_82b 4.25454e-11
Rret_82 ret_20 ret_82_r 0.39931
Rret_82_s1 ret_82_r ret_82_s1 0.070731
Lret_82_s1 ret_82_r ret_82_s1 7.96947e-11
Rret_82_s2 ret_82_s1 ret_21 0.668302
Lret_82_s2 ret_82_s1 ret_21 1.06364e-11
* cell 83
Lw_82 w_82b w_83 8.40517e-11
Cw_g_83 w_83 ret_21 3.22003e-14
* cell 84
Lw_83 w_83 w_84 8.40517e-11
Cw_g_84 w_84 ret_21 3.22003e-14
* cell 85
Lw_84 w_84 w_85 8.40517e-11
Cw_g_85 w_85 ret_21 3.22003e-14
* cell 86
Lw_85 w_85 w_86a 8.40517e-11
Cw_g_86l w_86a ret_21 1.61001e-14
Cw_g_86r w_86b ret_22 1.61001e-14
* series loss 22
Rw_86 w_86a w_86_r 1.59724
Rw_86_s1 w_86_r w_86_s1 0.282924
Lw_86_s1 w_86_r w_86_s1 3.18779e-10
Rw_86_s2 w_86_s1 w_86b 2.67321
Lw_86_s2 w_86_s1 w_86b 4.25454e-11
Rret_86 ret_21 ret_86_r 0.39931
Rret_86_s1 ret_86_r ret_86_s1 0.070731
Lret_86_s1 ret_86_r ret_86_s1 7.96947e-11
Rret_86_s2 ret_86_s1 ret_22 0.668302
Lret_86_s2 ret_86_s1 ret_22 1.06364e-11
* cell 87
Lw_86 w_86b w_87 8.40517e-11
Cw_g_87 w_87 ret_22 3.22003e-14
* cell 88
Lw_87 w_87 w_88 8.40517e-11
Cw_g_88 w_88 ret_22 3.22003e-14
* cell 89
Lw_88 w_88 w_89 8.40517e-11
Cw_g_89 w_89 ret_22 3.22003e-14
* cell 90
Lw_89 w_89 w_90a 8.40517e-11
Cw_g_90l w_90a ret_22 1.61001e-14
Cw_g_90r w_90b ret_23 1.61001e-14
* series loss 23
Rw_90 w_90a w_90_r 1.59724
Rw_90_s1 w_90_r w_90_s1 0.282924
Lw_90_s1 w_90_r w_90_s1 3.18779e-10
Rw_90_s2 w_90_s1 w_90b 2.67321
Lw_90_s2 w_90_s1 w_90b 4.25454e-11
Rret_90 ret_22 ret_90_r 0.39931
Rret_90_s1 ret_90_r ret_90_s1 0.070731
Lret_90_s1 ret_90_r ret_90_s1 7.96947e-11
Rret_90_s2 ret_90_s1 ret_23 0.668302
Lret_90_s2 ret_90_s1 ret_23 1.06364e-11
* cell 91
Lw_90 w_90b w_91 8.40517e-11
Cw_g_91 w_91 ret_23 3.22003e-14
* cell 92
Lw_91 w_91 w_92 8.40517e-11
Cw_g_92 w_92 ret_23 3.22003e-14
* cell 93
Lw_92 w_92 w_93 8.40517e-11
Cw_g_93 w_93 ret_23 3.22003e-14
* cell 94
Lw_93 w_93 w_94a 8.40517e-11
Cw_g_94l w_94a ret_23 1.61001e-14
Cw_g_94r w_94b ret_24 1.61001e-14
* series loss 24
Rw_94 w_94a w_94_r 1.59724
Rw_94_s1 w_94_r w_94_s1 0.282924
Lw_94_s1 w_94_r w_94_s1 3.18779e-10
Rw_94_s2 w_94_s1 w_94b 2.67321
Lw_94_s2 w_94_s1 w_94b 4.25454e-11
Rret_94 ret_23 ret_94_r 0.39931
Rret_94_s1 ret_94_r ret_94_s1 0.070731
Lret_94_s1 ret_94_r ret_94_s1 7.96947e-11
Rret_94_s2 ret_94_s1 ret_24 0.668302
Lret_94_s2 ret_94_s1 ret_24 1.06364e-11
* cell 95
Lw_94 w_94b w_95 8.40517e-11
Cw_g_95 w_95 ret_24 3.22003e-14
* cell 96
Lw_95 w_95 w_96 8.40517e-11
Cw_g_96 w_96 ret_24 3.22003e-14
* cell 97
Lw_96 w_96 w_97 8.40517e-11
Cw_g_97 w_97 ret_24 3.22003e-14
* cell 98
Lw_97 w_97 w_98a 8.40517e-11
Cw_g_98l w_98a ret_24 1.61001e-14
Cw_g_98r w_98b ret_25 1.61001e-14
* series loss 25
Rw_98 w_98a w_98_r 1.59724
Rw_98_s1 w_98_r w_98_s1 0.282924
Lw_98_s1 w_98_r w_98_s1 3.18779e-10
Rw_98_s2 w_98_s1 w_98b 2.67321
Lw_98_s2 w_98_s1 w_98b 4.25454e-11
Rret_98 ret_24 ret_98_r 0.39931
Rret_98_s1 ret_98_r ret_98_s1 0.070731
Lret_98_s1 ret_98_r ret_98_s1 7.96947e-11
Rret_98_s2 ret_98_s1 ret_25 0.668302
Lret_98_s2 ret_98_s1 ret_25 1.06364e-11
* cell 99
Lw_98 w_98b w_99 8.40517e-11
Cw_g_99 w_99 ret_25 3.22003e-14
* cell 100
Lw_99 w_99 w_100 8.40517e-11
Cw_g_100 w_100 ret_25 3.22003e-14
* cell 101
Lw_100 w_100 w_101 8.40517e-11
Cw_g_101 w_101 ret_25 3.22003e-14
* cell 102
Lw_101 w_101 w_102a 8.40517e-11
Cw_g_102l w_102a ret_25 1.61001e-14
Cw_g_102r w_102b ret_26 1.61001e-14
* series loss 26
Rw_102 w_102a w_102_r 1.59724
Rw_102_s1 w_102_r w_102_s1 0.282924
Lw_102_s1 w_102_r w_102_s1 3.18779e-10
Rw_102_s2 w_102_s1 w_102b 2.67321
Lw_102_s2 w_102_s1 w_102b 4.25454e-11
Rret_102 ret_25 ret_102_r 0.39931
Rret_102_s1 ret_102_r ret_102_s1 0.070731
Lret_102_s1 ret_102_r ret_102_s1 7.96947e-11
Rret_102_s2 ret_102_s1 ret_26 0.668302
Lret_102_s2 ret_102_s1 ret_26 1.06364e-11
* cell 103
Lw_102 w_102b w_103 8.40517e-11
Cw_g_103 w_103 ret_26 3.22003e-14
* cell 104
Lw_103 w_103 w_104 8.40517e-11
Cw_g_104 w_104 ret_26 3.22003e-14
* cell 105
Lw_104 w_104 w_105 8.40517e-11
Cw_g_105 w_105 ret_26 3.22003e-14
* cell 106
Lw_105 w_105 w_106a 8.40517e-11
Cw_g_106l w_106a ret_26 1.61001e-14
Cw_g_106r w_106b ret_27 1.61001e-14
* series loss 27
Rw_106 w_106a w_106_r 1.59724
Rw_106_s1 w_106_r w_106_s1 0.282924
Lw_106_s1 w_106_r w_106_s1 3.18779e-10
Rw_106_s2 w_106_s1 w_106b 2.67321
Lw_106_s2 w_106_s1 w_106b 4.25454e-11
Rret_106 ret_26 ret_106_r 0.39931
Rret_106_s1 ret_106_r ret_106_s1 0.070731
Lret_106_s1 ret_106_r ret_106_s1 7.96947e-11
Rret_106_s2 ret_106_s1 ret_27 0.668302
Lret_106_s2 ret_106_s1 ret_27 1.06364e-11
* cell 107
Lw_106 w_106b w_107 8.40517e-11
Cw_g_107 w_107 ret_27 3.22003e-14
* cell 108
Lw_107 w_107 w_108 8.40517e-11
Cw_g_108 w_108 ret_27 3.22003e-14
* cell 109
Lw_108 w_108 w_109 8.40517e-11
Cw_g_109 w_109 ret_27 3.22003e-14
* cell 110
Lw_109 w_109 w_110a 8.40517e-11
Cw_g_110l w_110a ret_27 1.61001e-14
Cw_g_110r w_110b ret_28 1.61001e-14
* series loss 28
Rw_110 w_110a w_110_r 1.59724
Rw_110_s1 w_110_r w_110_s1 0.282924
Lw_110_s1 w_110_r w_110_s1 3.18779e-10
Rw_110_s2 w_110_s1 w_110b 2.67321
Lw_110_s2 w_110_s1 w_110b 4.25454e-11
Rret_110 ret_27 ret_110_r 0.39931
Rret_110_s1 ret_110_r ret_110_s1 0.070731
Lret_110_s1 ret_110_r ret_110_s1 7.96947e-11
Rret_110_s2 ret_110_s1 ret_28 0.668302
Lret_110_s2 ret_110_s1 ret_28 1.06364e-11
* cell 111
Lw_110 w_110b w_111 8.40517e-11
Cw_g_111 w_111 ret_28 3.22003e-14
* cell 112
Lw_111 w_111 w_112 8.40517e-11
Cw_g_112 w_112 ret_28 3.22003e-14
* cell 113
Lw_112 w_112 w_113 8.40517e-11
Cw_g_113 w_113 ret_28 3.22003e-14
* cell 114
Lw_113 w_113 w_114a 8.40517e-11
Cw_g_114l w_114a ret_28 1.61001e-14
Cw_g_114r w_114b ret_far 1.61001e-14
* series loss 29
Rw_114 w_114a w_114_r 1.59724
Rw_114_s1 w_114_r w_114_s1 0.282924
Lw_114_s1 w_114_r w_114_s1 3.18779e-10
Rw_114_s2 w_114_s1 w_114b 2.67321
Lw_114_s2 w_114_s1 w_114b 4.25454e-11
Rret_114 ret_28 ret_114_r 0.39931
Rret_114_s1 ret_114_r ret_114_s1 0.070731
Lret_114_s1 ret_114_r ret_114_s1 7.96947e-11
Rret_114_s2 ret_114_s1 ret_far 0.668302
Lret_114_s2 ret_114_s1 ret_far 1.06364e-11
* cell 115
Lw_114 w_114b w_115 8.40517e-11
Cw_g_115 w_115 ret_far 3.22003e-14
* cell 116
Lw_115 w_115 far 8.40517e-11
Cw_g_116 far ret_far 1.61001e-14
* dielectric loss 1
Cw_g_0_d1 near w_g_0_d1 2.79795e-15
Rw_g_0_d1 w_g_0_d1 ret_near 716112
Cw_g_0_d2 near w_g_0_d2 3.27076e-15
Rw_g_0_d2 w_g_0_d2 ret_near 19371.9
* dielectric loss 2
Cw_g_4_d1 w_4 w_g_4_d1 5.59589e-15
Rw_g_4_d1 w_g_4_d1 ret_1 358056
Cw_g_4_d2 w_4 w_g_4_d2 6.54151e-15
Rw_g_4_d2 w_g_4_d2 ret_1 9685.93
* dielectric loss 3
Cw_g_8_d1 w_8 w_g_8_d1 5.59589e-15
Rw_g_8_d1 w_g_8_d1 ret_2 358056
Cw_g_8_d2 w_8 w_g_8_d2 6.54151e-15
Rw_g_8_d2 w_g_8_d2 ret_2 9685.93
* dielectric loss 4
Cw_g_12_d1 w_12 w_g_12_d1 5.59589e-15
Rw_g_12_d1 w_g_12_d1 ret_3 358056
Cw_g_12_d2 w_12 w_g_12_d2 6.54151e-15
Rw_g_12_d2 w_g_12_d2 ret_3 9685.93
* dielectric loss 5
Cw_g_16_d1 w_16 w_g_16_d1 5.59589e-15
Rw_g_16_d1 w_g_16_d1 ret_4 358056
Cw_g_16_d2 w_16 w_g_16_d2 6.54151e-15
Rw_g_16_d2 w_g_16_d2 ret_4 9685.93
* dielectric loss 6
Cw_g_20_d1 w_20 w_g_20_d1 5.59589e-15
Rw_g_20_d1 w_g_20_d1 ret_5 358056
Cw_g_20_d2 w_20 w_g_20_d2 6.54151e-15
Rw_g_20_d2 w_g_20_d2 ret_5 9685.93
* dielectric loss 7
Cw_g_24_d1 w_24 w_g_24_d1 5.59589e-15
Rw_g_24_d1 w_g_24_d1 ret_6 358056
Cw_g_24_d2 w_24 w_g_24_d2 6.54151e-15
Rw_g_24_d2 w_g_24_d2 ret_6 9685.93
* dielectric loss 8
Cw_g_28_d1 w_28 w_g_28_d1 5.59589e-15
Rw_g_28_d1 w_g_28_d1 ret_7 358056
Cw_g_28_d2 w_28 w_g_28_d2 6.54151e-15
Rw_g_28_d2 w_g_28_d2 ret_7 9685.93
* dielectric loss 9
Cw_g_32_d1 w_32 w_g_32_d1 5.59589e-15
Rw_g_32_d1 w_g_32_d1 ret_8 358056
Cw_g_32_d2 w_32 w_g_32_d2 6.54151e-15
Rw_g_32_d2 w_g_32_d2 ret_8 9685.93
* dielectric loss 10
Cw_g_36_d1 w_36 w_g_36_d1 5.59589e-15
Rw_g_36_d1 w_g_36_d1 ret_9 358056
Cw_g_36_d2 w_36 w_g_36_d2 6.54151e-15
Rw_g_36_d2 w_g_36_d2 ret_9 9685.93
* dielectric loss 11
Cw_g_40_d1 w_40 w_g_40_d1 5.59589e-15
Rw_g_40_d1 w_g_40_d1 ret_10 358056
Cw_g_40_d2 w_40 w_g_40_d2 6.54151e-15
Rw_g_40_d2 w_g_40_d2 ret_10 9685.93
* dielectric loss 12
Cw_g_44_d1 w_44 w_g_44_d1 5.59589e-15
Rw_g_44_d1 w_g_44_d1 ret_11 358056
Cw_g_44_d2 w_44 w_g_44_d2 6.54151e-15
Rw_g_44_d2 w_g_44_d2 ret_11 9685.93
* dielectric loss 13
Cw_g_48_d1 w_48 w_g_48_d1 5.59589e-15
Rw_g_48_d1 w_g_48_d1 ret_12 358056
Cw_g_48_d2 w_48 w_g_48_d2 6.54151e-15
Rw_g_48_d2 w_g_48_d2 ret_12 9685.93
* dielectric loss 14
Cw_g_52_d1 w_52 w_g_52_d1 5.59589e-15
Rw_g_52_d1 w_g_52_d1 ret_13 358056
Cw_g_52_d2 w_52 w_g_52_d2 6.54151e-15
Rw_g_52_d2 w_g_52_d2 ret_13 9685.93
* dielectric loss 15
Cw_g_56_d1 w_56 w_g_56_d1 5.59589e-15
Rw_g_56_d1 w_g_56_d1 ret_14 358056
Cw_g_56_d2 w_56 w_g_56_d2 6.54151e-15
Rw_g_56_d2 w_g_56_d2 ret_14 9685.93
* dielectric loss 16
Cw_g_60_d1 w_60 w_g_60_d1 5.59589e-15
Rw_g_60_d1 w_g_60_d1 ret_15 358056
Cw_g_60_d2 w_60 w_g_60_d2 6.54151e-15
Rw_g_60_d2 w_g_60_d2 ret_15 9685.93
* dielectric loss 17
Cw_g_64_d1 w_64 w_g_64_d1 5.59589e-15
Rw_g_64_d1 w_g_64_d1 ret_16 358056
Cw_g_64_d2 w_64 w_g_64_d2 6.54151e-15
Rw_g_64_d2 w_g_64_d2 ret_16 9685.93
* dielectric loss 18
Cw_g_68_d1 w_68 w_g_68_d1 5.59589e-15
Rw_g_68_d1 w_g_68_d1 ret_17 358056
Cw_g_68_d2 w_68 w_g_68_d2 6.54151e-15
Rw_g_68_d2 w_g_68_d2 ret_17 9685.93
* dielectric loss 19
Cw_g_72_d1 w_72 w_g_72_d1 5.59589e-15
Rw_g_72_d1 w_g_72_d1 ret_18 358056
Cw_g_72_d2 w_72 w_g_72_d2 6.54151e-15
Rw_g_72_d2 w_g_72_d2 ret_18 9685.93
* dielectric loss 20
Cw_g_76_d1 w_76 w_g_76_d1 5.59589e-15
Rw_g_76_d1 w_g_76_d1 ret_19 358056
Cw_g_76_d2 w_76 w_g_76_d2 6.54151e-15
Rw_g_76_d2 w_g_76_d2 ret_19 9685.93
* dielectric loss 21
Cw_g_80_d1 w_80 w_g_80_d1 5.59589e-15
Rw_g_80_d1 w_g_80_d1 ret_20 358056
Cw_g_80_d2 w_80 w_g_80_d2 6.54151e-15
Rw_g_80_d2 w_g_80_d2 ret_20 9685.93
* dielectric loss 22
Cw_g_84_d1 w_84 w_g_84_d1 5.59589e-15
Rw_g_84_d1 w_g_84_d1 ret_21 358056
Cw_g_84_d2 w_84 w_g_84_d2 6.54151e-15
Rw_g_84_d2 w_g_84_d2 ret_21 9685.93
* dielectric loss 23
Cw_g_88_d1 w_88 w_g_88_d1 5.59589e-15
Rw_g_88_d1 w_g_88_d1 ret_22 358056
Cw_g_88_d2 w_88 w_g_88_d2 6.54151e-15
Rw_g_88_d2 w_g_88_d2 ret_22 9685.93
* dielectric loss 24
Cw_g_92_d1 w_92 w_g_92_d1 5.59589e-15
Rw_g_92_d1 w_g_92_d1 ret_23 358056
Cw_g_92_d2 w_92 w_g_92_d2 6.54151e-15
Rw_g_92_d2 w_g_92_d2 ret_23 9685.93
* dielectric loss 25
Cw_g_96_d1 w_96 w_g_96_d1 5.59589e-15
Rw_g_96_d1 w_g_96_d1 ret_24 358056
Cw_g_96_d2 w_96 w_g_96_d2 6.54151e-15
Rw_g_96_d2 w_g_96_d2 ret_24 9685.93
* dielectric loss 26
Cw_g_100_d1 w_100 w_g_100_d1 5.59589e-15
Rw_g_100_d1 w_g_100_d1 ret_25 358056
Cw_g_100_d2 w_100 w_g_100_d2 6.54151e-15
Rw_g_100_d2 w_g_100_d2 ret_25 9685.93
* dielectric loss 27
Cw_g_104_d1 w_104 w_g_104_d1 5.59589e-15
Rw_g_104_d1 w_g_104_d1 ret_26 358056
Cw_g_104_d2 w_104 w_g_104_d2 6.54151e-15
Rw_g_104_d2 w_g_104_d2 ret_26 9685.93
* dielectric loss 28
Cw_g_108_d1 w_108 w_g_108_d1 5.59589e-15
Rw_g_108_d1 w_g_108_d1 ret_27 358056
Cw_g_108_d2 w_108 w_g_108_d2 6.54151e-15
Rw_g_108_d2 w_g_108_d2 ret_27 9685.93
* dielectric loss 29
Cw_g_112_d1 w_112 w_g_112_d1 5.59589e-15
Rw_g_112_d1 w_g_112_d1 ret_28 358056
Cw_g_112_d2 w_112 w_g_112_d2 6.54151e-15
Rw_g_112_d2 w_g_112_d2 ret_28 9685.93
* dielectric loss 30
Cw_g_116_d1 far w_g_116_d1 2.79795e-15
Rw_g_116_d1 w_g_116_d1 ret_far 716112
Cw_g_116_d2 far w_g_116_d2 3.27076e-15
Rw_g_116_d2 w_g_116_d2 ret_far 19371.9

.ends channel_clock_30mm
