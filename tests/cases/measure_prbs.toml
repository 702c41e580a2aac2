# PRBS generator cases
#
# For x^7 + x^6 + 1 the sequence obeys b[n] = b[n-7] xor b[n-6]. The seed holds
# the seven bits sent before b[0], its bit 0 the latest, so seed 1 gives
# b[-1] = 1 and b[-2..-7] = 0. Then b[0..4] = 0, b[5] = b[-2] xor b[-1] = 1,
# b[6] = b[-1] xor b[0] = 1, b[11] = b[4] xor b[5] = 1 and b[13] = b[6] xor b[7] = 1.
#
# For x^31 + x^28 + 1, b[n] = b[n-31] xor b[n-28], and while n < 28 both terms
# come from the seed: b[n] = seed bit (30 - n) xor seed bit (27 - n).
# Seed 0x12345678 has bits 30..17 = 0,0,1,0,0,1,0,0,0,1,1,0,1,0, so b[0] = 0 xor 0,
# b[2] = 1 xor 1 = 0, b[5] = 1 xor 0 = 1 and b[6] = 0 xor 1 = 1.

[[case]]
name = "prbs7_seed1"
order = 7
seed = 1
first = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0]
period = 127
ones_per_period = 64

[[case]]
name = "prbs7_seed_all_ones"
order = 7
seed = 0x7f
first = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
period = 127
ones_per_period = 64

[[case]]
name = "prbs31_seed_12345678"
order = 31
seed = 0x12345678
first = [0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]

[[bad]]
name = "order_9"
order = 9
seed = 1
count = 10

[[bad]]
name = "seed_zero"
order = 7
seed = 0
count = 10

[[bad]]
name = "seed_too_wide"
order = 7
seed = 0x80
count = 10

[[bad]]
name = "negative_count"
order = 31
seed = 1
count = -1
