* =============================================================================
* channel_clock_8mm.spice -- generated 8 mm clock trace ladder, do not edit
* =============================================================================
* Written by `python3 -m lenmodo.channel` from the RLGC of lenmodo/channel.py.
* ret_far is the receiving die's ground in the lane bench and ret_near is tied
* to the transmitting ground.
* Lossless modes: single 50 ohm 6.5 ps/mm.
* R11 1.93 ohm/mm at DC, R12 0.2 R11 in the return, tan delta 0.02.
* 32 LC cells of 0.25 mm (1.92 ps at 1 GHz), series and dielectric
* loss every 4 cells, 189 elements.

.subckt channel_clock_8mm near far ret_near ret_far

* near end
Cw_g_0 near ret_near 1.55635e-14
* cell 1
Lw_0 near w_1 8.125e-11
Cw_g_1 w_1 ret_near 3.11269e-14
* cell 2
Lw_1 w_1 w_2a 8.125e-11
Cw_g_2l w_2a ret_near 1.55635e-14
Cw_g_2r w_2b ret_1 1.55635e-14
* series loss 1
Rw_2 w_2a w_2_r 1.544
Rw_2_s1 w_2_r w_2_s1 0.273493
Lw_2_s1 w_2_r w_2_s1 3.08153e-10
Rw_2_s2 w_2_s1 w_2b 2.5841
Lw_2_s2 w_2_s1 w_2b 4.11272e-11
Rret_2 ret_near ret_2_r 0.386
Rret_2_s1 ret_2_r ret_2_s1 0.0683733
Lret_2_s1 ret_2_r ret_2_s1 7.70382e-11
Rret_2_s2 ret_2_s1 ret_1 0.646025
Lret_2_s2 ret_2_s1 ret_1 1.02818e-11
* cell 3
Lw_2 w_2b w_3 8.125e-11
Cw_g_3 w_3 ret_1 3.11269e-14
* cell 4
Lw_3 w_3 w_4 8.125e-11
Cw_g_4 w_4 ret_1 3.11269e-14
* cell 5
Lw_4 w_4 w_5 8.125e-11
Cw_g_5 w_5 ret_1 3.11269e-14
* cell 6
Lw_5 w_5 w_6a 8.125e-11
Cw_g_6l w_6a ret_1 1.55635e-14
Cw_g_6r w_6b ret_2 1.55635e-14
* series loss 2
Rw_6 w_6a w_6_r 1.544
Rw_6_s1 w_6_r w_6_s1 0.273493
Lw_6_s1 w_6_r w_6_s1 3.08153e-10
Rw_6_s2 w_6_s1 w_6b 2.5841
Lw_6_s2 w_6_s1 w_6b 4.11272e-11
Rret_6 ret_1 ret_6_r 0.386
Rret_6_s1 ret_6_r ret_6_s1 0.0683733
Lret_6_s1 ret_6_r ret_6_s1 7.70382e-11
Rret_6_s2 ret_6_s1 ret_2 0.646025
Lret_6_s2 ret_6_s1 ret_2 1.02818e-11
* cell 7
Lw_6 w_6b w_7 8.125e-11
Cw_g_7 w_7 ret_2 3.11269e-14
* cell 8
Lw_7 w_7 w_8 8.125e-11
Cw_g_8 w_8 ret_2 3.11269e-14
* cell 9
Lw_8 w_8 w_9 8.125e-11
Cw_g_9 w_9 ret_2 3.11269e-14
* cell 10
Lw_9 w_9 w_10a 8.125e-11
Cw_g_10l w_10a ret_2 1.55635e-14
Cw_g_10r w_10b ret_3 1.55635e-14
* series loss 3
Rw_10 w_10a w_10_r 1.544
Rw_10_s1 w_10_r w_10_s1 0.273493
Lw_10_s1 w_10_r w_10_s1 3.08153e-10
Rw_10_s2 w_10_s1 w_10b 2.5841
Lw_10_s2 w_10_s1 w_10b 4.11272e-11
Rret_10 ret_2 ret_10_r 0.386
Rret_10_s1 ret_10_r ret_10_s1 0.0683733
Lret_10_s1 ret_10_r ret_10_s1 7.70382e-11
Rret_10_s2 ret_10_s1 ret_3 0.646025
Lret_10_s2 ret_10_s1 ret_3 1.02818e-11
* cell 11
Lw_10 w_10b w_11 8.125e-11
Cw_g_11 w_11 ret_3 3.11269e-14
* cell 12
Lw_11 w_11 w_12 8.125e-11
Cw_g_12 w_12 ret_3 3.11269e-14
* cell 13
Lw_12 w_12 w_13 8.125e-11
Cw_g_13 w_13 ret_3 3.11269e-14
* cell 14
Lw_13 w_13 w_14a 8.125e-11
Cw_g_14l w_14a ret_3 1.55635e-14
Cw_g_14r w_14b ret_4 1.55635e-14
* series loss 4
Rw_14 w_14a w_14_r 1.544
Rw_14_s1 w_14_r w_14_s1 0.273493
Lw_14_s1 w_14_r w_14_s1 3.08153e-10
Rw_14_s2 w_14_s1 w_14b 2.5841
Lw_14_s2 w_14_s1 w_14b 4.11272e-11
Rret_14 ret_3 ret_14_r 0.386
Rret_14_s1 ret_14_r ret_14_s1 0.0683733
Lret_14_s1 ret_14_r ret_14_s1 7.70382e-11
Rret_14_s2 ret_14_s1 ret_4 0.646025
Lret_14_s2 ret_14_s1 ret_4 1.02818e-11
* cell 15
Lw_14 w_14b w_15 8.125e-11
Cw_g_15 w_15 ret_4 3.11269e-14
* cell 16
Lw_15 w_15 w_16 8.125e-11
Cw_g_16 w_16 ret_4 3.11269e-14
* cell 17
Lw_16 w_16 w_17 8.125e-11
Cw_g_17 w_17 ret_4 3.11269e-14
* cell 18
Lw_17 w_17 w_18a 8.125e-11
Cw_g_18l w_18a ret_4 1.55635e-14
Cw_g_18r w_18b ret_5 1.55635e-14
* series loss 5
Rw_18 w_18a w_18_r 1.544
Rw_18_s1 w_18_r w_18_s1 0.273493
Lw_18_s1 w_18_r w_18_s1 3.08153e-10
Rw_18_s2 w_18_s1 w_18b 2.5841
Lw_18_s2 w_18_s1 w_18b 4.11272e-11
Rret_18 ret_4 ret_18_r 0.386
Rret_18_s1 ret_18_r ret_18_s1 0.0683733
Lret_18_s1 ret_18_r ret_18_s1 7.70382e-11
Rret_18_s2 ret_18_s1 ret_5 0.646025
Lret_18_s2 ret_18_s1 ret_5 1.02818e-11
* cell 19
Lw_18 w_18b w_19 8.125e-11
Cw_g_19 w_19 ret_5 3.11269e-14
* cell 20
Lw_19 w_19 w_20 8.125e-11
Cw_g_20 w_20 ret_5 3.11269e-14
* cell 21
Lw_20 w_20 w_21 8.125e-11
Cw_g_21 w_21 ret_5 3.11269e-14
* cell 22
Lw_21 w_21 w_22a 8.125e-11
Cw_g_22l w_22a ret_5 1.55635e-14
Cw_g_22r w_22b ret_6 1.55635e-14
* series loss 6
Rw_22 w_22a w_22_r 1.544
Rw_22_s1 w_22_r w_22_s1 0.273493
Lw_22_s1 w_22_r w_22_s1 3.08153e-10
Rw_22_s2 w_22_s1 w_22b 2.5841
Lw_22_s2 w_22_s1 w_22b 4.11272e-11
Rret_22 ret_5 ret_22_r 0.386
Rret_22_s1 ret_22_r ret_22_s1 0.0683733
Lret_22_s1 ret_22_r ret_22_s1 7.70382e-11
Rret_22_s2 ret_22_s1 ret_6 0.646025
Lret_22_s2 ret_22_s1 ret_6 1.02818e-11
* cell 23
Lw_22 w_22b w_23 8.125e-11
Cw_g_23 w_23 ret_6 3.11269e-14
* cell 24
Lw_23 w_23 w_24 8.125e-11
Cw_g_24 w_24 ret_6 3.11269e-14
* cell 25
Lw_24 w_24 w_25 8.125e-11
Cw_g_25 w_25 ret_6 3.11269e-14
* cell 26
Lw_25 w_25 w_26a 8.125e-11
Cw_g_26l w_26a ret_6 1.55635e-14
Cw_g_26r w_26b ret_7 1.55635e-14
* series loss 7
Rw_26 w_26a w_26_r 1.544
Rw_26_s1 w_26_r w_26_s1 0.273493
Lw_26_s1 w_26_r w_26_s1 3.08153e-10
Rw_26_s2 w_26_s1 w_26b 2.5841
Lw_26_s2 w_26_s1 w_26b 4.11272e-11
Rret_26 ret_6 ret_26_r 0.386
Rret_26_s1 ret_26_r ret_26_s1 0.0683733
Lret_26_s1 ret_26_r ret_26_s1 7.70382e-11
Rret_26_s2 ret_26_s1 ret_7 0.646025
Lret_26_s2 ret_26_s1 ret_7 1.02818e-11
* cell 27
Lw_26 w_26b w_27 8.125e-11
Cw_g_27 w_27 ret_7 3.11269e-14
* cell 28
Lw_27 w_27 w_28 8.125e-11
Cw_g_28 w_28 ret_7 3.11269e-14
* cell 29
Lw_28 w_28 w_29 8.125e-11
Cw_g_29 w_29 ret_7 3.11269e-14
* cell 30
Lw_29 w_29 w_30a 8.125e-11
Cw_g_30l w_30a ret_7 1.55635e-14
Cw_g_30r w_30b ret_far 1.55635e-14
* series loss 8
Rw_30 w_30a w_30_r 1.544
Rw_30_s1 w_30_r w_30_s1 0.273493
Lw_30_s1 w_30_r w_30_s1 3.08153e-10
Rw_30_s2 w_30_s1 w_30b 2.5841
Lw_30_s2 w_30_s1 w_30b 4.11272e-11
Rret_30 ret_7 ret_30_r 0.386
Rret_30_s1 ret_30_r ret_30_s1 0.0683733
Lret_30_s1 ret_30_r ret_30_s1 7.70382e-11
Rret_30_s2 ret_30_s1 ret_far 0.646025
Lret_30_s2 ret_30_s1 ret_far 1.02818e-11
* cell 31
Lw_30 w_30b w_31 8.125e-11
Cw_g_31 w_31 ret_far 3.11269e-14
* cell 32
Lw_31 w_31 far 8.125e-11
Cw_g_32 far ret_far 1.55635e-14
* dielectric loss 1
Cw_g_0_d1 near w_g_0_d1 2.70468e-15
Rw_g_0_d1 w_g_0_d1 ret_near 740805
Cw_g_0_d2 near w_g_0_d2 3.16173e-15
Rw_g_0_d2 w_g_0_d2 ret_near 20039.9
* dielectric loss 2
Cw_g_4_d1 w_4 w_g_4_d1 5.40937e-15
Rw_g_4_d1 w_g_4_d1 ret_1 370403
Cw_g_4_d2 w_4 w_g_4_d2 6.32346e-15
Rw_g_4_d2 w_g_4_d2 ret_1 10019.9
* dielectric loss 3
Cw_g_8_d1 w_8 w_g_8_d1 5.40937e-15
Rw_g_8_d1 w_g_8_d1 ret_2 370403
Cw_g_8_d2 w_8 w_g_8_d2 6.32346e-15
Rw_g_8_d2 w_g_8_d2 ret_2 10019.9
* dielectric loss 4
Cw_g_12_d1 w_12 w_g_12_d1 5.40937e-15
Rw_g_12_d1 w_g_12_d1 ret_3 370403
Cw_g_12_d2 w_12 w_g_12_d2 6.32346e-15
Rw_g_12_d2 w_g_12_d2 ret_3 10019.9
* dielectric loss 5
Cw_g_16_d1 w_16 w_g_16_d1 5.40937e-15
Rw_g_16_d1 w_g_16_d1 ret_4 370403
Cw_g_16_d2 w_16 w_g_16_d2 6.32346e-15
Rw_g_16_d2 w_g_16_d2 ret_4 10019.9
* dielectric loss 6
Cw_g_20_d1 w_20 w_g_20_d1 5.40937e-15
Rw_g_20_d1 w_g_20_d1 ret_5 370403
Cw_g_20_d2 w_20 w_g_20_d2 6.32346e-15
Rw_g_20_d2 w_g_20_d2 ret_5 10019.9
* dielectric loss 7
Cw_g_24_d1 w_24 w_g_24_d1 5.40937e-15
Rw_g_24_d1 w_g_24_d1 ret_6 370403
Cw_g_24_d2 w_24 w_g_24_d2 6.32346e-15
Rw_g_24_d2 w_g_24_d2 ret_6 10019.9
* dielectric loss 8
Cw_g_28_d1 w_28 w_g_28_d1 5.40937e-15
Rw_g_28_d1 w_g_28_d1 ret_7 370403
Cw_g_28_d2 w_28 w_g_28_d2 6.32346e-15
Rw_g_28_d2 w_g_28_d2 ret_7 10019.9
* dielectric loss 9
Cw_g_32_d1 far w_g_32_d1 2.70468e-15
Rw_g_32_d1 w_g_32_d1 ret_far 740805
Cw_g_32_d2 far w_g_32_d2 3.16173e-15
Rw_g_32_d2 w_g_32_d2 ret_far 20039.9

.ends channel_clock_8mm
