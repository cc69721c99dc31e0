* =============================================================================
* channel_pair_8mm.spice -- generated 8 mm coupled pair ladder, do not edit
* =============================================================================
* Written by `python3 -m lenmodo.channel` from the RLGC of lenmodo/channel.py.
* ret_far is the receiving die's ground in the lane bench and ret_near is tied
* to the transmitting ground.
* Lossless modes: even 60 ohm 6.7 ps/mm, odd 40 ohm 6.3 ps/mm.
* R11 1.93 ohm/mm at DC, R12 0.2 R11 in the return, tan delta 0.02.
* 32 LC cells of 0.25 mm (1.97 ps at 1 GHz), series and dielectric
* loss every 4 cells, 447 elements.

.subckt channel_pair_8mm w0_near w1_near w0_far w1_far ret_near ret_far

* near end
Cw0_g_0 w0_near ret_near 1.33686e-14
Cw1_g_0 w1_near ret_near 1.33686e-14
Cm_0 w0_near w1_near 2.74356e-15
* cell 1
Lw0_0 w0_near w0_1 8.175e-11
Lw1_0 w1_near w1_1 8.175e-11
K_0 Lw0_0 Lw1_0 0.229358
Cw0_g_1 w0_1 ret_near 2.67372e-14
Cw1_g_1 w1_1 ret_near 2.67372e-14
Cm_1 w0_1 w1_1 5.48712e-15
* cell 2
Lw0_1 w0_1 w0_2a 8.175e-11
Lw1_1 w1_1 w1_2a 8.175e-11
K_1 Lw0_1 Lw1_1 0.229358
Cw0_g_2l w0_2a ret_near 1.33686e-14
Cw1_g_2l w1_2a ret_near 1.33686e-14
Cm_2l w0_2a w1_2a 2.74356e-15
Cw0_g_2r w0_2b ret_1 1.33686e-14
Cw1_g_2r w1_2b ret_1 1.33686e-14
Cm_2r w0_2b w1_2b 2.74356e-15
* series loss 1
Rw0_2 w0_2a w0_2_r 1.544
Rw0_2_s1 w0_2_r w0_2_s1 0.273493
Lw0_2_s1 w0_2_r w0_2_s1 3.08153e-10
Rw0_2_s2 w0_2_s1 w0_2b 2.5841
Lw0_2_s2 w0_2_s1 w0_2b 4.11272e-11
Rw1_2 w1_2a w1_2_r 1.544
Rw1_2_s1 w1_2_r w1_2_s1 0.273493
Lw1_2_s1 w1_2_r w1_2_s1 3.08153e-10
Rw1_2_s2 w1_2_s1 w1_2b 2.5841
Lw1_2_s2 w1_2_s1 w1_2b 4.11272e-11
Rret_2 ret_near ret_2_r 0.386
Rret_2_s1 ret_2_r ret_2_s1 0.0683733
Lret_2_s1 ret_2_r ret_2_s1 7.70382e-11
Rret_2_s2 ret_2_s1 ret_1 0.646025
Lret_2_s2 ret_2_s1 ret_1 1.02818e-11
* cell 3
Lw0_2 w0_2b w0_3 8.175e-11
Lw1_2 w1_2b w1_3 8.175e-11
K_2 Lw0_2 Lw1_2 0.229358
Cw0_g_3 w0_3 ret_1 2.67372e-14
Cw1_g_3 w1_3 ret_1 2.67372e-14
Cm_3 w0_3 w1_3 5.48712e-15
* cell 4
Lw0_3 w0_3 w0_4 8.175e-11
Lw1_3 w1_3 w1_4 8.175e-11
K_3 Lw0_3 Lw1_3 0.229358
Cw0_g_4 w0_4 ret_1 2.67372e-14
Cw1_g_4 w1_4 ret_1 2.67372e-14
Cm_4 w0_4 w1_4 5.48712e-15
* cell 5
Lw0_4 w0_4 w0_5 8.175e-11
Lw1_4 w1_4 w1_5 8.175e-11
K_4 Lw0_4 Lw1_4 0.229358
Cw0_g_5 w0_5 ret_1 2.67372e-14
Cw1_g_5 w1_5 ret_1 2.67372e-14
Cm_5 w0_5 w1_5 5.48712e-15
* cell 6
Lw0_5 w0_5 w0_6a 8.175e-11
Lw1_5 w1_5 w1_6a 8.175e-11
K_5 Lw0_5 Lw1_5 0.229358
Cw0_g_6l w0_6a ret_1 1.33686e-14
Cw1_g_6l w1_6a ret_1 1.33686e-14
Cm_6l w0_6a w1_6a 2.74356e-15
Cw0_g_6r w0_6b ret_2 1.33686e-14
Cw1_g_6r w1_6b ret_2 1.33686e-14
Cm_6r w0_6b w1_6b 2.74356e-15
* series loss 2
Rw0_6 w0_6a w0_6_r 1.544
Rw0_6_s1 w0_6_r w0_6_s1 0.273493
Lw0_6_s1 w0_6_r w0_6_s1 3.08153e-10
Rw0_6_s2 w0_6_s1 w0_6b 2.5841
Lw0_6_s2 w0_6_s1 w0_6b 4.11272e-11
Rw1_6 w1_6a w1_6_r 1.544
Rw1_6_s1 w1_6_r w1_6_s1 0.273493
Lw1_6_s1 w1_6_r w1_6_s1 3.08153e-10
Rw1_6_s2 w1_6_s1 w1_6b 2.5841
Lw1_6_s2 w1_6_s1 w1_6b 4.11272e-11
Rret_6 ret_1 ret_6_r 0.386
Rret_6_s1 ret_6_r ret_6_s1 0.0683733
Lret_6_s1 ret_6_r ret_6_s1 7.70382e-11
Rret_6_s2 ret_6_s1 ret_2 0.646025
Lret_6_s2 ret_6_s1 ret_2 1.02818e-11
* cell 7
Lw0_6 w0_6b w0_7 8.175e-11
Lw1_6 w1_6b w1_7 8.175e-11
K_6 Lw0_6 Lw1_6 0.229358
Cw0_g_7 w0_7 ret_2 2.67372e-14
Cw1_g_7 w1_7 ret_2 2.67372e-14
Cm_7 w0_7 w1_7 5.48712e-15
* cell 8
Lw0_7 w0_7 w0_8 8.175e-11
Lw1_7 w1_7 w1_8 8.175e-11
K_7 Lw0_7 Lw1_7 0.229358
Cw0_g_8 w0_8 ret_2 2.67372e-14
Cw1_g_8 w1_8 ret_2 2.67372e-14
Cm_8 w0_8 w1_8 5.48712e-15
* cell 9
Lw0_8 w0_8 w0_9 8.175e-11
Lw1_8 w1_8 w1_9 8.175e-11
K_8 Lw0_8 Lw1_8 0.229358
Cw0_g_9 w0_9 ret_2 2.67372e-14
Cw1_g_9 w1_9 ret_2 2.67372e-14
Cm_9 w0_9 w1_9 5.48712e-15
* cell 10
Lw0_9 w0_9 w0_10a 8.175e-11
Lw1_9 w1_9 w1_10a 8.175e-11
K_9 Lw0_9 Lw1_9 0.229358
Cw0_g_10l w0_10a ret_2 1.33686e-14
Cw1_g_10l w1_10a ret_2 1.33686e-14
Cm_10l w0_10a w1_10a 2.74356e-15
Cw0_g_10r w0_10b ret_3 1.33686e-14
Cw1_g_10r w1_10b ret_3 1.33686e-14
Cm_10r w0_10b w1_10b 2.74356e-15
* series loss 3
Rw0_10 w0_10a w0_10_r 1.544
Rw0_10_s1 w0_10_r w0_10_s1 0.273493
Lw0_10_s1 w0_10_r w0_10_s1 3.08153e-10
Rw0_10_s2 w0_10_s1 w0_10b 2.5841
Lw0_10_s2 w0_10_s1 w0_10b 4.11272e-11
Rw1_10 w1_10a w1_10_r 1.544
Rw1_10_s1 w1_10_r w1_10_s1 0.273493
Lw1_10_s1 w1_10_r w1_10_s1 3.08153e-10
Rw1_10_s2 w1_10_s1 w1_10b 2.5841
Lw1_10_s2 w1_10_s1 w1_10b 4.11272e-11
Rret_10 ret_2 ret_10_r 0.386
Rret_10_s1 ret_10_r ret_10_s1 0.0683733
Lret_10_s1 ret_10_r ret_10_s1 7.70382e-11
Rret_10_s2 ret_10_s1 ret_3 0.646025
Lret_10_s2 ret_10_s1 ret_3 1.02818e-11
* cell 11
Lw0_10 w0_10b w0_11 8.175e-11
Lw1_10 w1_10b w1_11 8.175e-11
K_10 Lw0_10 Lw1_10 0.229358
Cw0_g_11 w0_11 ret_3 2.67372e-14
Cw1_g_11 w1_11 ret_3 2.67372e-14
Cm_11 w0_11 w1_11 5.48712e-15
* cell 12
Lw0_11 w0_11 w0_12 8.175e-11
Lw1_11 w1_11 w1_12 8.175e-11
K_11 Lw0_11 Lw1_11 0.229358
Cw0_g_12 w0_12 ret_3 2.67372e-14
Cw1_g_12 w1_12 ret_3 2.67372e-14
Cm_12 w0_12 w1_12 5.48712e-15
* cell 13
Lw0_12 w0_12 w0_13 8.175e-11
Lw1_12 w1_12 w1_13 8.175e-11
K_12 Lw0_12 Lw1_12 0.229358
Cw0_g_13 w0_13 ret_3 2.67372e-14
Cw1_g_13 w1_13 ret_3 2.67372e-14
Cm_13 w0_13 w1_13 5.48712e-15
* cell 14
Lw0_13 w0_13 w0_14a 8.175e-11
Lw1_13 w1_13 w1_14a 8.175e-11
K_13 Lw0_13 Lw1_13 0.229358
Cw0_g_14l w0_14a ret_3 1.33686e-14
Cw1_g_14l w1_14a ret_3 1.33686e-14
Cm_14l w0_14a w1_14a 2.74356e-15
Cw0_g_14r w0_14b ret_4 1.33686e-14
Cw1_g_14r w1_14b ret_4 1.33686e-14
Cm_14r w0_14b w1_14b 2.74356e-15
* series loss 4
Rw0_14 w0_14a w0_14_r 1.544
Rw0_14_s1 w0_14_r w0_14_s1 0.273493
Lw0_14_s1 w0_14_r w0_14_s1 3.08153e-10
Rw0_14_s2 w0_14_s1 w0_14b 2.5841
Lw0_14_s2 w0_14_s1 w0_14b 4.11272e-11
Rw1_14 w1_14a w1_14_r 1.544
Rw1_14_s1 w1_14_r w1_14_s1 0.273493
Lw1_14_s1 w1_14_r w1_14_s1 3.08153e-10
Rw1_14_s2 w1_14_s1 w1_14b 2.5841
Lw1_14_s2 w1_14_s1 w1_14b 4.11272e-11
Rret_14 ret_3 ret_14_r 0.386
Rret_14_s1 ret_14_r ret_14_s1 0.0683733
Lret_14_s1 ret_14_r ret_14_s1 7.70382e-11
Rret_14_s2 ret_14_s1 ret_4 0.646025
Lret_14_s2 ret_14_s1 ret_4 1.02818e-11
* cell 15
Lw0_14 w0_14b w0_15 8.175e-11
Lw1_14 w1_14b w1_15 8.175e-11
K_14 Lw0_14 Lw1_14 0.229358
Cw0_g_15 w0_15 ret_4 2.67372e-14
Cw1_g_15 w1_15 ret_4 2.67372e-14
Cm_15 w0_15 w1_15 5.48712e-15
* cell 16
Lw0_15 w0_15 w0_16 8.175e-11
Lw1_15 w1_15 w1_16 8.175e-11
K_15 Lw0_15 Lw1_15 0.229358
Cw0_g_16 w0_16 ret_4 2.67372e-14
Cw1_g_16 w1_16 ret_4 2.67372e-14
Cm_16 w0_16 w1_16 5.48712e-15
* cell 17
Lw0_16 w0_16 w0_17 8.175e-11
Lw1_16 w1_16 w1_17 8.175e-11
K_16 Lw0_16 Lw1_16 0.229358
Cw0_g_17 w0_17 ret_4 2.67372e-14
Cw1_g_17 w1_17 ret_4 2.67372e-14
Cm_17 w0_17 w1_17 5.48712e-15
* cell 18
Lw0_17 w0_17 w0_18a 8.175e-11
Lw1_17 w1_17 w1_18a 8.175e-11
K_17 Lw0_17 Lw1_17 0.229358
Cw0_g_18l w0_18a ret_4 1.33686e-14
Cw1_g_18l w1_18a ret_4 1.33686e-14
Cm_18l w0_18a w1_18a 2.74356e-15
Cw0_g_18r w0_18b ret_5 1.33686e-14
Cw1_g_18r w1_18b ret_5 1.33686e-14
Cm_18r w0_18b w1_18b 2.74356e-15
* series loss 5
Rw0_18 w0_18a w0_18_r 1.544
Rw0_18_s1 w0_18_r w0_18_s1 0.273493
Lw0_18_s1 w0_18_r w0_18_s1 3.08153e-10
Rw0_18_s2 w0_18_s1 w0_18b 2.5841
Lw0_18_s2 w0_18_s1 w0_18b 4.11272e-11
Rw1_18 w1_18a w1_18_r 1.544
Rw1_18_s1 w1_18_r w1_18_s1 0.273493
Lw1_18_s1 w1_18_r w1_18_s1 3.08153e-10
Rw1_18_s2 w1_18_s1 w1_18b 2.5841
Lw1_18_s2 w1_18_s1 w1_18b 4.11272e-11
Rret_18 ret_4 ret_18_r 0.386
Rret_18_s1 ret_18_r ret_18_s1 0.0683733
Lret_18_s1 ret_18_r ret_18_s1 7.70382e-11
Rret_18_s2 ret_18_s1 ret_5 0.646025
Lret_18_s2 ret_18_s1 ret_5 1.02818e-11
* cell 19
Lw0_18 w0_18b w0_19 8.175e-11
Lw1_18 w1_18b w1_19 8.175e-11
K_18 Lw0_18 Lw1_18 0.229358
Cw0_g_19 w0_19 ret_5 2.67372e-14
Cw1_g_19 w1_19 ret_5 2.67372e-14
Cm_19 w0_19 w1_19 5.48712e-15
* cell 20
Lw0_19 w0_19 w0_20 8.175e-11
Lw1_19 w1_19 w1_20 8.175e-11
K_19 Lw0_19 Lw1_19 0.229358
Cw0_g_20 w0_20 ret_5 2.67372e-14
Cw1_g_20 w1_20 ret_5 2.67372e-14
Cm_20 w0_20 w1_20 5.48712e-15
* cell 21
Lw0_20 w0_20 w0_21 8.175e-11
Lw1_20 w1_20 w1_21 8.175e-11
K_20 Lw0_20 Lw1_20 0.229358
Cw0_g_21 w0_21 ret_5 2.67372e-14
Cw1_g_21 w1_21 ret_5 2.67372e-14
Cm_21 w0_21 w1_21 5.48712e-15
* cell 22
Lw0_21 w0_21 w0_22a 8.175e-11
Lw1_21 w1_21 w1_22a 8.175e-11
K_21 Lw0_21 Lw1_21 0.229358
Cw0_g_22l w0_22a ret_5 1.33686e-14
Cw1_g_22l w1_22a ret_5 1.33686e-14
Cm_22l w0_22a w1_22a 2.74356e-15
Cw0_g_22r w0_22b ret_6 1.33686e-14
Cw1_g_22r w1_22b ret_6 1.33686e-14
Cm_22r w0_22b w1_22b 2.74356e-15
* series loss 6
Rw0_22 w0_22a w0_22_r 1.544
Rw0_22_s1 w0_22_r w0_22_s1 0.273493
Lw0_22_s1 w0_22_r w0_22_s1 3.08153e-10
Rw0_22_s2 w0_22_s1 w0_22b 2.5841
Lw0_22_s2 w0_22_s1 w0_22b 4.11272e-11
Rw1_22 w1_22a w1_22_r 1.544
Rw1_22_s1 w1_22_r w1_22_s1 0.273493
Lw1_22_s1 w1_22_r w1_22_s1 3.08153e-10
Rw1_22_s2 w1_22_s1 w1_22b 2.5841
Lw1_22_s2 w1_22_s1 w1_22b 4.11272e-11
Rret_22 ret_5 ret_22_r 0.386
Rret_22_s1 ret_22_r ret_22_s1 0.0683733
Lret_22_s1 ret_22_r ret_22_s1 7.70382e-11
Rret_22_s2 ret_22_s1 ret_6 0.646025
Lret_22_s2 ret_22_s1 ret_6 1.02818e-11
* cell 23
Lw0_22 w0_22b w0_23 8.175e-11
Lw1_22 w1_22b w1_23 8.175e-11
K_22 Lw0_22 Lw1_22 0.229358
Cw0_g_23 w0_23 ret_6 2.67372e-14
Cw1_g_23 w1_23 ret_6 2.67372e-14
Cm_23 w0_23 w1_23 5.48712e-15
* cell 24
Lw0_23 w0_23 w0_24 8.175e-11
Lw1_23 w1_23 w1_24 8.175e-11
K_23 Lw0_23 Lw1_23 0.229358
Cw0_g_24 w0_24 ret_6 2.67372e-14
Cw1_g_24 w1_24 ret_6 2.67372e-14
Cm_24 w0_24 w1_24 5.48712e-15
* cell 25
Lw0_24 w0_24 w0_25 8.175e-11
Lw1_24 w1_24 w1_25 8.175e-11
K_24 Lw0_24 Lw1_24 0.229358
Cw0_g_25 w0_25 ret_6 2.67372e-14
Cw1_g_25 w1_25 ret_6 2.67372e-14
Cm_25 w0_25 w1_25 5.48712e-15
* cell 26
Lw0_25 w0_25 w0_26a 8.175e-11
Lw1_25 w1_25 w1_26a 8.175e-11
K_25 Lw0_25 Lw1_25 0.229358
Cw0_g_26l w0_26a ret_6 1.33686e-14
Cw1_g_26l w1_26a ret_6 1.33686e-14
Cm_26l w0_26a w1_26a 2.74356e-15
Cw0_g_26r w0_26b ret_7 1.33686e-14
Cw1_g_26r w1_26b ret_7 1.33686e-14
Cm_26r w0_26b w1_26b 2.74356e-15
* series loss 7
Rw0_26 w0_26a w0_26_r 1.544
Rw0_26_s1 w0_26_r w0_26_s1 0.273493
Lw0_26_s1 w0_26_r w0_26_s1 3.08153e-10
Rw0_26_s2 w0_26_s1 w0_26b 2.5841
Lw0_26_s2 w0_26_s1 w0_26b 4.11272e-11
Rw1_26 w1_26a w1_26_r 1.544
Rw1_26_s1 w1_26_r w1_26_s1 0.273493
Lw1_26_s1 w1_26_r w1_26_s1 3.08153e-10
Rw1_26_s2 w1_26_s1 w1_26b 2.5841
Lw1_26_s2 w1_26_s1 w1_26b 4.11272e-11
Rret_26 ret_6 ret_26_r 0.386
Rret_26_s1 ret_26_r ret_26_s1 0.0683733
Lret_26_s1 ret_26_r ret_26_s1 7.70382e-11
Rret_26_s2 ret_26_s1 ret_7 0.646025
Lret_26_s2 ret_26_s1 ret_7 1.02818e-11
* cell 27
Lw0_26 w0_26b w0_27 8.175e-11
Lw1_26 w1_26b w1_27 8.175e-11
K_26 Lw0_26 Lw1_26 0.229358
Cw0_g_27 w0_27 ret_7 2.67372e-14
Cw1_g_27 w1_27 ret_7 2.67372e-14
Cm_27 w0_27 w1_27 5.48712e-15
* cell 28
Lw0_27 w0_27 w0_28 8.175e-11
Lw1_27 w1_27 w1_28 8.175e-11
K_27 Lw0_27 Lw1_27 0.229358
Cw0_g_28 w0_28 ret_7 2.67372e-14
Cw1_g_28 w1_28 ret_7 2.67372e-14
Cm_28 w0_28 w1_28 5.48712e-15
* cell 29
Lw0_28 w0_28 w0_29 8.175e-11
Lw1_28 w1_28 w1_29 8.175e-11
K_28 Lw0_28 Lw1_28 0.229358
Cw0_g_29 w0_29 ret_7 2.67372e-14
Cw1_g_29 w1_29 ret_7 2.67372e-14
Cm_29 w0_29 w1_29 5.48712e-15
* cell 30
Lw0_29 w0_29 w0_30a 8.175e-11
Lw1_29 w1_29 w1_30a 8.175e-11
K_29 Lw0_29 Lw1_29 0.229358
Cw0_g_30l w0_30a ret_7 1.33686e-14
Cw1_g_30l w1_30a ret_7 1.33686e-14
Cm_30l w0_30a w1_30a 2.74356e-15
Cw0_g_30r w0_30b ret_far 1.33686e-14
Cw1_g_30r w1_30b ret_far 1.33686e-14
Cm_30r w0_30b w1_30b 2.74356e-15
* series loss 8
Rw0_30 w0_30a w0_30_r 1.544
Rw0_30_s1 w0_30_r w0_30_s1 0.273493
Lw0_30_s1 w0_30_r w0_30_s1 3.08153e-10
Rw0_30_s2 w0_30_s1 w0_30b 2.5841
Lw0_30_s2 w0_30_s1 w0_30b 4.11272e-11
Rw1_30 w1_30a w1_30_r 1.544
Rw1_30_s1 w1_30_r w1_30_s1 0.273493
Lw1_30_s1 w1_30_r w1_30_s1 3.08153e-10
Rw1_30_s2 w1_30_s1 w1_30b 2.5841
Lw1_30_s2 w1_30_s1 w1_30b 4.11272e-11
Rret_30 ret_7 ret_30_r 0.386
Rret_30_s1 ret_30_r ret_30_s1 0.0683733
Lret_30_s1 ret_30_r ret_30_s1 7.70382e-11
Rret_30_s2 ret_30_s1 ret_far 0.646025
Lret_30_s2 ret_30_s1 ret_far 1.02818e-11
* cell 31
Lw0_30 w0_30b w0_31 8.175e-11
Lw1_30 w1_30b w1_31 8.175e-11
K_30 Lw0_30 Lw1_30 0.229358
Cw0_g_31 w0_31 ret_far 2.67372e-14
Cw1_g_31 w1_31 ret_far 2.67372e-14
Cm_31 w0_31 w1_31 5.48712e-15
* cell 32
Lw0_31 w0_31 w0_far 8.175e-11
Lw1_31 w1_31 w1_far 8.175e-11
K_31 Lw0_31 Lw1_31 0.229358
Cw0_g_32 w0_far ret_far 1.33686e-14
Cw1_g_32 w1_far ret_far 1.33686e-14
Cm_32 w0_far w1_far 2.74356e-15
* dielectric loss 1
Cw0_g_0_d1 w0_near w0_g_0_d1 2.32325e-15
Rw0_g_0_d1 w0_g_0_d1 ret_near 862430
Cw0_g_0_d2 w0_near w0_g_0_d2 2.71584e-15
Rw0_g_0_d2 w0_g_0_d2 ret_near 23330
Cw1_g_0_d1 w1_near w1_g_0_d1 2.32325e-15
Rw1_g_0_d1 w1_g_0_d1 ret_near 862430
Cw1_g_0_d2 w1_near w1_g_0_d2 2.71584e-15
Rw1_g_0_d2 w1_g_0_d2 ret_near 23330
Cm_0_d1 w0_near m_0_d1 4.76787e-16
Rm_0_d1 m_0_d1 w1_near 4.20239e+06
Cm_0_d2 w0_near m_0_d2 5.57356e-16
Rm_0_d2 m_0_d2 w1_near 113681
* dielectric loss 2
Cw0_g_4_d1 w0_4 w0_g_4_d1 4.64651e-15
Rw0_g_4_d1 w0_g_4_d1 ret_1 431215
Cw0_g_4_d2 w0_4 w0_g_4_d2 5.43169e-15
Rw0_g_4_d2 w0_g_4_d2 ret_1 11665
Cw1_g_4_d1 w1_4 w1_g_4_d1 4.64651e-15
Rw1_g_4_d1 w1_g_4_d1 ret_1 431215
Cw1_g_4_d2 w1_4 w1_g_4_d2 5.43169e-15
Rw1_g_4_d2 w1_g_4_d2 ret_1 11665
Cm_4_d1 w0_4 m_4_d1 9.53574e-16
Rm_4_d1 m_4_d1 w1_4 2.10119e+06
Cm_4_d2 w0_4 m_4_d2 1.11471e-15
Rm_4_d2 m_4_d2 w1_4 56840.3
* dielectric loss 3
Cw0_g_8_d1 w0_8 w0_g_8_d1 4.64651e-15
Rw0_g_8_d1 w0_g_8_d1 ret_2 431215
Cw0_g_8_d2 w0_8 w0_g_8_d2 5.43169e-15
Rw0_g_8_d2 w0_g_8_d2 ret_2 11665
Cw1_g_8_d1 w1_8 w1_g_8_d1 4.64651e-15
Rw1_g_8_d1 w1_g_8_d1 ret_2 431215
Cw1_g_8_d2 w1_8 w1_g_8_d2 5.43169e-15
Rw1_g_8_d2 w1_g_8_d2 ret_2 11665
Cm_8_d1 w0_8 m_8_d1 9.53574e-16
Rm_8_d1 m_8_d1 w1_8 2.10119e+06
Cm_8_d2 w0_8 m_8_d2 1.11471e-15
Rm_8_d2 m_8_d2 w1_8 56840.3
* dielectric loss 4
Cw0_g_12_d1 w0_12 w0_g_12_d1 4.64651e-15
Rw0_g_12_d1 w0_g_12_d1 ret_3 431215
Cw0_g_12_d2 w0_12 w0_g_12_d2 5.43169e-15
Rw0_g_12_d2 w0_g_12_d2 ret_3 11665
Cw1_g_12_d1 w1_12 w1_g_12_d1 4.64651e-15
Rw1_g_12_d1 w1_g_12_d1 ret_3 431215
Cw1_g_12_d2 w1_12 w1_g_12_d2 5.43169e-15
Rw1_g_12_d2 w1_g_12_d2 ret_3 11665
Cm_12_d1 w0_12 m_12_d1 9.53574e-16
Rm_12_d1 m_12_d1 w1_12 2.10119e+06
Cm_12_d2 w0_12 m_12_d2 1.11471e-15
Rm_12_d2 m_12_d2 w1_12 56840.3
* dielectric loss 5
Cw0_g_16_d1 w0_16 w0_g_16_d1 4.64651e-15
Rw0_g_16_d1 w0_g_16_d1 ret_4 431215
Cw0_g_16_d2 w0_16 w0_g_16_d2 5.43169e-15
Rw0_g_16_d2 w0_g_16_d2 ret_4 11665
Cw1_g_16_d1 w1_16 w1_g_16_d1 4.64651e-15
Rw1_g_16_d1 w1_g_16_d1 ret_4 431215
Cw1_g_16_d2 w1_16 w1_g_16_d2 5.43169e-15
Rw1_g_16_d2 w1_g_16_d2 ret_4 11665
Cm_16_d1 w0_16 m_16_d1 9.53574e-16
Rm_16_d1 m_16_d1 w1_16 2.10119e+06
Cm_16_d2 w0_16 m_16_d2 1.11471e-15
Rm_16_d2 m_16_d2 w1_16 56840.3
* dielectric loss 6
Cw0_g_20_d1 w0_20 w0_g_20_d1 4.64651e-15
Rw0_g_20_d1 w0_g_20_d1 ret_5 431215
Cw0_g_20_d2 w0_20 w0_g_20_d2 5.43169e-15
Rw0_g_20_d2 w0_g_20_d2 ret_5 11665
Cw1_g_20_d1 w1_20 w1_g_20_d1 4.64651e-15
Rw1_g_20_d1 w1_g_20_d1 ret_5 431215
Cw1_g_20_d2 w1_20 w1_g_20_d2 5.43169e-15
Rw1_g_20_d2 w1_g_20_d2 ret_5 11665
Cm_20_d1 w0_20 m_20_d1 9.53574e-16
Rm_20_d1 m_20_d1 w1_20 2.10119e+06
Cm_20_d2 w0_20 m_20_d2 1.11471e-15
Rm_20_d2 m_20_d2 w1_20 56840.3
* dielectric loss 7
Cw0_g_24_d1 w0_24 w0_g_24_d1 4.64651e-15
Rw0_g_24_d1 w0_g_24_d1 ret_6 431215
Cw0_g_24_d2 w0_24 w0_g_24_d2 5.43169e-15
Rw0_g_24_d2 w0_g_24_d2 ret_6 11665
Cw1_g_24_d1 w1_24 w1_g_24_d1 4.64651e-15
Rw1_g_24_d1 w1_g_24_d1 ret_6 431215
Cw1_g_24_d2 w1_24 w1_g_24_d2 5.43169e-15
Rw1_g_24_d2 w1_g_24_d2 ret_6 11665
Cm_24_d1 w0_24 m_24_d1 9.53574e-16
Rm_24_d1 m_24_d1 w1_24 2.10119e+06
Cm_24_d2 w0_24 m_24_d2 1.11471e-15
Rm_24_d2 m_24_d2 w1_24 56840.3
* dielectric loss 8
Cw0_g_28_d1 w0_28 w0_g_28_d1 4.64651e-15
Rw0_g_28_d1 w0_g_28_d1 ret_7 431215
Cw0_g_28_d2 w0_28 w0_g_28_d2 5.43169e-15
Rw0_g_28_d2 w0_g_28_d2 ret_7 11665
Cw1_g_28_d1 w1_28 w1_g_28_d1 4.64651e-15
Rw1_g_28_d1 w1_g_28_d1 ret_7 431215
Cw1_g_28_d2 w1_28 w1_g_28_d2 5.43169e-15
Rw1_g_28_d2 w1_g_28_d2 ret_7 11665
Cm_28_d1 w0_28 m_28_d1 9.53574e-16
Rm_28_d1 m_28_d1 w1_28 2.10119e+06
Cm_28_d2 w0_28 m_28_d2 1.11471e-15
Rm_28_d2 m_28_d2 w1_28 56840.3
* dielectric loss 9
Cw0_g_32_d1 w0_far w0_g_32_d1 2.32325e-15
Rw0_g_32_d1 w0_g_32_d1 ret_far 862430
Cw0_g_32_d2 w0_far w0_g_32_d2 2.71584e-15
Rw0_g_32_d2 w0_g_32_d2 ret_far 23330
Cw1_g_32_d1 w1_far w1_g_32_d1 2.32325e-15
Rw1_g_32_d1 w1_g_32_d1 ret_far 862430
Cw1_g_32_d2 w1_far w1_g_32_d2 2.71584e-15
Rw1_g_32_d2 w1_g_32_d2 ret_far 23330
Cm_32_d1 w0_far m_32_d1 4.76787e-16
Rm_32_d1 m_32_d1 w1_far 4.20239e+06
Cm_32_d2 w0_far m_32_d2 5.57356e-16
Rm_32_d2 m_32_d2 w1_far 113681

.ends channel_pair_8mm
