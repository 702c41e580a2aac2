# Known answers of the lane bench's CPU figures

[[cost]]
name = "typical"
cpu_s = 1200.0
bits_simulated = 1200.0
bits_compared = 1000
per_bit = 1.2
ratio = 1.2

[[cost]]
name = "start-up heavy"
cpu_s = 3300.0
bits_simulated = 1510.4
bits_compared = 1024
per_bit = 3.223
ratio = 1.475

[[cost]]
name = "half the bits"
cpu_s = 1200.0
bits_simulated = 1200.0
bits_compared = 500
per_bit = 2.4
ratio = 2.4

[[cost]]
name = "two runs of 64 words after six at ss"
cpu_s = 3848.0
bits_simulated = 1217.92
bits_compared = 1024
per_bit = 3.758
ratio = 1.1894

[[bad]]
name = "no bits compared"
cpu_s = 100.0
bits_simulated = 300.0
bits_compared = 0

[[bad]]
name = "no CPU counted"
cpu_s = 0.0
bits_simulated = 300.0
bits_compared = 256

[[bad]]
name = "more compared than simulated"
cpu_s = 100.0
bits_simulated = 256.0
bits_compared = 300

[[bad]]
name = "text for a count"
cpu_s = 100.0
bits_simulated = "300"
bits_compared = 256

[[bad]]
name = "negative CPU"
cpu_s = -5.0
bits_simulated = 300.0
bits_compared = 256

[[bad]]
name = "CPU not a number"
cpu_s = nan
bits_simulated = 300.0
bits_compared = 256
