* PRBS7 data for the selector testbench, written by make_sources.py
vd0s d0s 0 pwl(0.0p {0*vdd} 527.5p {0*vdd} 539.5p {1*vdd} 652.5p {1*vdd} 664.5p {0*vdd} 902.5p {0*vdd} 914.5p {1*vdd} 1027.5p {1*vdd} 1039.5p {0*vdd} 1277.5p {0*vdd} 1289.5p {1*vdd} 1527.5p {1*vdd} 1539.5p {0*vdd} 1652.5p {0*vdd} 1664.5p {1*vdd} 1902.5p {1*vdd} 1914.5p {0*vdd} 2027.5p {0*vdd} 2039.5p {1*vdd} 2152.5p {1*vdd} 2164.5p {0*vdd} 2277.5p {0*vdd} 2289.5p {1*vdd} 2527.5p {1*vdd} 2539.5p {0*vdd} 2652.5p {0*vdd} 2664.5p {1*vdd} 3152.5p {1*vdd} 3164.5p {0*vdd} 3277.5p {0*vdd} 3289.5p {1*vdd} 3527.5p {1*vdd} 3539.5p {0*vdd} 3902.5p {0*vdd} 3914.5p {1*vdd} 4152.5p {1*vdd} 4164.5p {0*vdd} 4277.5p {0*vdd} 4289.5p {1*vdd} 4402.5p {1*vdd} 4414.5p {0*vdd} 4652.5p {0*vdd} 4664.5p {1*vdd} 4777.5p {1*vdd} 4789.5p {0*vdd} 4902.5p {0*vdd} 4914.5p {1*vdd} 5277.5p {1*vdd} 5289.5p {0*vdd} 5402.5p {0*vdd} 5414.5p {1*vdd} 5777.5p {1*vdd} 5789.5p {0*vdd} 6027.5p {0*vdd} 6039.5p {1*vdd} 6277.5p {1*vdd} 6289.5p {0*vdd} 6527.5p {0*vdd} 6539.5p {1*vdd} 6652.5p {1*vdd} 6664.5p {0*vdd} 6777.5p {0*vdd} 6789.5p {1*vdd} 6902.5p {1*vdd} 6914.5p {0*vdd} 7027.5p {0*vdd} 7039.5p {1*vdd} 7152.5p {1*vdd} 7164.5p {0*vdd} 7277.5p {0*vdd} 7289.5p {1*vdd} 8152.5p {1*vdd} 8164.5p {0*vdd} 8902.5p {0*vdd} 8914.5p {1*vdd} 9027.5p {1*vdd} 9039.5p {0*vdd} 9652.5p {0*vdd} 9664.5p {1*vdd} 9902.5p {1*vdd} 9914.5p {0*vdd} 10402.5p {0*vdd} 10414.5p {1*vdd} 10527.5p {1*vdd} 10539.5p {0*vdd} 10652.5p {0*vdd} 10664.5p {1*vdd} 10777.5p {1*vdd} 10789.5p {0*vdd})
vd0bs d0bs 0 pwl(0.0p {1*vdd} 527.5p {1*vdd} 539.5p {0*vdd} 652.5p {0*vdd} 664.5p {1*vdd} 902.5p {1*vdd} 914.5p {0*vdd} 1027.5p {0*vdd} 1039.5p {1*vdd} 1277.5p {1*vdd} 1289.5p {0*vdd} 1527.5p {0*vdd} 1539.5p {1*vdd} 1652.5p {1*vdd} 1664.5p {0*vdd} 1902.5p {0*vdd} 1914.5p {1*vdd} 2027.5p {1*vdd} 2039.5p {0*vdd} 2152.5p {0*vdd} 2164.5p {1*vdd} 2277.5p {1*vdd} 2289.5p {0*vdd} 2527.5p {0*vdd} 2539.5p {1*vdd} 2652.5p {1*vdd} 2664.5p {0*vdd} 3152.5p {0*vdd} 3164.5p {1*vdd} 3277.5p {1*vdd} 3289.5p {0*vdd} 3527.5p {0*vdd} 3539.5p {1*vdd} 3902.5p {1*vdd} 3914.5p {0*vdd} 4152.5p {0*vdd} 4164.5p {1*vdd} 4277.5p {1*vdd} 4289.5p {0*vdd} 4402.5p {0*vdd} 4414.5p {1*vdd} 4652.5p {1*vdd} 4664.5p {0*vdd} 4777.5p {0*vdd} 4789.5p {1*vdd} 4902.5p {1*vdd} 4914.5p {0*vdd} 5277.5p {0*vdd} 5289.5p {1*vdd} 5402.5p {1*vdd} 5414.5p {0*vdd} 5777.5p {0*vdd} 5789.5p {1*vdd} 6027.5p {1*vdd} 6039.5p {0*vdd} 6277.5p {0*vdd} 6289.5p {1*vdd} 6527.5p {1*vdd} 6539.5p {0*vdd} 6652.5p {0*vdd} 6664.5p {1*vdd} 6777.5p {1*vdd} 6789.5p {0*vdd} 6902.5p {0*vdd} 6914.5p {1*vdd} 7027.5p {1*vdd} 7039.5p {0*vdd} 7152.5p {0*vdd} 7164.5p {1*vdd} 7277.5p {1*vdd} 7289.5p {0*vdd} 8152.5p {0*vdd} 8164.5p {1*vdd} 8902.5p {1*vdd} 8914.5p {0*vdd} 9027.5p {0*vdd} 9039.5p {1*vdd} 9652.5p {1*vdd} 9664.5p {0*vdd} 9902.5p {0*vdd} 9914.5p {1*vdd} 10402.5p {1*vdd} 10414.5p {0*vdd} 10527.5p {0*vdd} 10539.5p {1*vdd} 10652.5p {1*vdd} 10664.5p {0*vdd} 10777.5p {0*vdd} 10789.5p {1*vdd})
vd1s d1s 0 pwl(0.0p {0*vdd} 965.0p {0*vdd} 977.0p {1*vdd} 1090.0p {1*vdd} 1102.0p {0*vdd} 1715.0p {0*vdd} 1727.0p {1*vdd} 1965.0p {1*vdd} 1977.0p {0*vdd} 2465.0p {0*vdd} 2477.0p {1*vdd} 2590.0p {1*vdd} 2602.0p {0*vdd} 2715.0p {0*vdd} 2727.0p {1*vdd} 2840.0p {1*vdd} 2852.0p {0*vdd} 3215.0p {0*vdd} 3227.0p {1*vdd} 3715.0p {1*vdd} 3727.0p {0*vdd} 3965.0p {0*vdd} 3977.0p {1*vdd} 4090.0p {1*vdd} 4102.0p {0*vdd} 4465.0p {0*vdd} 4477.0p {1*vdd} 4590.0p {1*vdd} 4602.0p {0*vdd} 4715.0p {0*vdd} 4727.0p {1*vdd} 4965.0p {1*vdd} 4977.0p {0*vdd} 5215.0p {0*vdd} 5227.0p {1*vdd} 5590.0p {1*vdd} 5602.0p {0*vdd} 5715.0p {0*vdd} 5727.0p {1*vdd} 5840.0p {1*vdd} 5852.0p {0*vdd} 5965.0p {0*vdd} 5977.0p {1*vdd} 6090.0p {1*vdd} 6102.0p {0*vdd} 6340.0p {0*vdd} 6352.0p {1*vdd} 6965.0p {1*vdd} 6977.0p {0*vdd} 7090.0p {0*vdd} 7102.0p {1*vdd} 7215.0p {1*vdd} 7227.0p {0*vdd} 7715.0p {0*vdd} 7727.0p {1*vdd} 8090.0p {1*vdd} 8102.0p {0*vdd} 8465.0p {0*vdd} 8477.0p {1*vdd} 8590.0p {1*vdd} 8602.0p {0*vdd} 8840.0p {0*vdd} 8852.0p {1*vdd} 8965.0p {1*vdd} 8977.0p {0*vdd} 9215.0p {0*vdd} 9227.0p {1*vdd} 9465.0p {1*vdd} 9477.0p {0*vdd} 9590.0p {0*vdd} 9602.0p {1*vdd} 9840.0p {1*vdd} 9852.0p {0*vdd} 9965.0p {0*vdd} 9977.0p {1*vdd} 10090.0p {1*vdd} 10102.0p {0*vdd} 10215.0p {0*vdd} 10227.0p {1*vdd} 10465.0p {1*vdd} 10477.0p {0*vdd} 10590.0p {0*vdd} 10602.0p {1*vdd} 11090.0p {1*vdd} 11102.0p {0*vdd})
vd1bs d1bs 0 pwl(0.0p {1*vdd} 965.0p {1*vdd} 977.0p {0*vdd} 1090.0p {0*vdd} 1102.0p {1*vdd} 1715.0p {1*vdd} 1727.0p {0*vdd} 1965.0p {0*vdd} 1977.0p {1*vdd} 2465.0p {1*vdd} 2477.0p {0*vdd} 2590.0p {0*vdd} 2602.0p {1*vdd} 2715.0p {1*vdd} 2727.0p {0*vdd} 2840.0p {0*vdd} 2852.0p {1*vdd} 3215.0p {1*vdd} 3227.0p {0*vdd} 3715.0p {0*vdd} 3727.0p {1*vdd} 3965.0p {1*vdd} 3977.0p {0*vdd} 4090.0p {0*vdd} 4102.0p {1*vdd} 4465.0p {1*vdd} 4477.0p {0*vdd} 4590.0p {0*vdd} 4602.0p {1*vdd} 4715.0p {1*vdd} 4727.0p {0*vdd} 4965.0p {0*vdd} 4977.0p {1*vdd} 5215.0p {1*vdd} 5227.0p {0*vdd} 5590.0p {0*vdd} 5602.0p {1*vdd} 5715.0p {1*vdd} 5727.0p {0*vdd} 5840.0p {0*vdd} 5852.0p {1*vdd} 5965.0p {1*vdd} 5977.0p {0*vdd} 6090.0p {0*vdd} 6102.0p {1*vdd} 6340.0p {1*vdd} 6352.0p {0*vdd} 6965.0p {0*vdd} 6977.0p {1*vdd} 7090.0p {1*vdd} 7102.0p {0*vdd} 7215.0p {0*vdd} 7227.0p {1*vdd} 7715.0p {1*vdd} 7727.0p {0*vdd} 8090.0p {0*vdd} 8102.0p {1*vdd} 8465.0p {1*vdd} 8477.0p {0*vdd} 8590.0p {0*vdd} 8602.0p {1*vdd} 8840.0p {1*vdd} 8852.0p {0*vdd} 8965.0p {0*vdd} 8977.0p {1*vdd} 9215.0p {1*vdd} 9227.0p {0*vdd} 9465.0p {0*vdd} 9477.0p {1*vdd} 9590.0p {1*vdd} 9602.0p {0*vdd} 9840.0p {0*vdd} 9852.0p {1*vdd} 9965.0p {1*vdd} 9977.0p {0*vdd} 10090.0p {0*vdd} 10102.0p {1*vdd} 10215.0p {1*vdd} 10227.0p {0*vdd} 10465.0p {0*vdd} 10477.0p {1*vdd} 10590.0p {1*vdd} 10602.0p {0*vdd} 11090.0p {0*vdd} 11102.0p {1*vdd})
