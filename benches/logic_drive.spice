* the logic's outputs reach the slicer through the output resistance of its flip-flops
rcal cals cal 1k
rh hs h 1k
rc2_5 c2_5s c2_5 1k
rc2_4 c2_4s c2_4 1k
rc2_3 c2_3s c2_3 1k
rc2_2 c2_2s c2_2 1k
rc2_1 c2_1s c2_1 1k
rc2_0 c2_0s c2_0 1k
rc1_5 c1_5s c1_5 1k
rc1_4 c1_4s c1_4 1k
rc1_3 c1_3s c1_3 1k
rc1_2 c1_2s c1_2 1k
rc1_1 c1_1s c1_1 1k
rc1_0 c1_0s c1_0 1k
rc0_5 c0_5s c0_5 1k
rc0_4 c0_4s c0_4 1k
rc0_3 c0_3s c0_3 1k
rc0_2 c0_2s c0_2 1k
rc0_1 c0_1s c0_1 1k
rc0_0 c0_0s c0_0 1k
