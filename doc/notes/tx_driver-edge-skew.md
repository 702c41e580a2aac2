# TX driver: short high bits from the follower edge

The first pre-driver had the same two inverters in both chains, with the second inverter sized for equal rise and fall into the driver's gates. Through the driver the high bits of a 1010 pattern came out 13 ps shorter than the low bits at tt, 16 ps at ss and 11 ps at ff. The follower's pad rises only once `up` is near its top, while the pull-down starts the falling pad edge as soon as `down` rises, so every rising crossing is late and every falling crossing early.

The up chain is now skewed so that `up` rises early and falls late. Its first inverter is slvt nfin=4 over lvt nfin=4, whose threshold of 0.35 to 0.38 V lies below the middle of the 0.27 V to vdd input. The ratio of the second inverter (lvt nfin=19 over lvt nfin=20) sets the remaining skew. The down chain keeps a threshold near 0.43 V (slvt nfin=6 over rvt nfin=3).

A first inverter with its threshold moved up to the input middle (slvt nfin=12 over rvt nfin=2) was tried to take the input level out of the skew. Its weak pull-down delayed every rising edge of `up`, and the high bits came out 17 to 29 ps short, with a wider spread over corners, so it was dropped.

The skew is set at tt, where the clock pattern's high and low bits now differ by 0.3 ps. The follower's asymmetry grows as the devices slow while the skew does not follow it fully, so the difference is -3.3 ps at ss and +5.8 ps at ff.
