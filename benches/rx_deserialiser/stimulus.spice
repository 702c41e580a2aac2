* slicer decisions, written by stimulus.py
veven even_source 0 pwl(0 0 122.50p {0*vdd} 137.50p {1*vdd} 247.50p {1*vdd} 262.50p {0*vdd} 372.50p {0*vdd} 387.50p {1*vdd} 747.50p {1*vdd} 762.50p {0*vdd} 997.50p {0*vdd} 1012.50p {1*vdd} 1247.50p {1*vdd} 1262.50p {0*vdd} 1497.50p {0*vdd} 1512.50p {1*vdd} 1622.50p {1*vdd} 1637.50p {0*vdd} 1747.50p {0*vdd} 1762.50p {1*vdd} 1872.50p {1*vdd} 1887.50p {0*vdd} 1997.50p {0*vdd} 2012.50p {1*vdd} 2122.50p {1*vdd} 2137.50p {0*vdd} 2247.50p {0*vdd} 2262.50p {1*vdd} 3122.50p {1*vdd} 3137.50p {0*vdd} 3872.50p {0*vdd} 3887.50p {1*vdd} 3997.50p {1*vdd} 4012.50p {0*vdd} 4622.50p {0*vdd} 4637.50p {1*vdd} 4872.50p {1*vdd} 4887.50p {0*vdd} 5372.50p {0*vdd} 5387.50p {1*vdd} 5497.50p {1*vdd} 5512.50p {0*vdd} 5622.50p {0*vdd} 5637.50p {1*vdd} 5747.50p {1*vdd} 5762.50p {0*vdd} 6122.50p {0*vdd} 6137.50p {1*vdd} 6622.50p {1*vdd} 6637.50p {0*vdd} 6872.50p {0*vdd} 6887.50p {1*vdd} 6997.50p {1*vdd} 7012.50p {0*vdd} 7372.50p {0*vdd} 7387.50p {1*vdd} 7497.50p {1*vdd} 7512.50p {0*vdd} 7622.50p {0*vdd} 7637.50p {1*vdd} 7872.50p {1*vdd} 7887.50p {0*vdd} 8122.50p {0*vdd} 8137.50p {1*vdd} 8497.50p {1*vdd} 8512.50p {0*vdd} 8622.50p {0*vdd} 8637.50p {1*vdd} 8747.50p {1*vdd} 8762.50p {0*vdd} 8872.50p {0*vdd} 8887.50p {1*vdd} 8997.50p {1*vdd} 9012.50p {0*vdd} 9247.50p {0*vdd} 9262.50p {1*vdd} 9872.50p {1*vdd} 9887.50p {0*vdd} 9997.50p {0*vdd} 10012.50p {1*vdd} 10122.50p {1*vdd} 10137.50p {0*vdd} 10622.50p {0*vdd} 10637.50p {1*vdd} 10997.50p {1*vdd} 11012.50p {0*vdd} 11372.50p {0*vdd} 11387.50p {1*vdd} 11497.50p {1*vdd} 11512.50p {0*vdd} 11747.50p {0*vdd} 11762.50p {1*vdd} 11872.50p {1*vdd} 11887.50p {0*vdd})
vodd odd_source 0 pwl(0 0 185.00p {0*vdd} 200.00p {1*vdd} 560.00p {1*vdd} 575.00p {0*vdd} 685.00p {0*vdd} 700.00p {1*vdd} 810.00p {1*vdd} 825.00p {0*vdd} 935.00p {0*vdd} 950.00p {1*vdd} 1060.00p {1*vdd} 1075.00p {0*vdd} 1310.00p {0*vdd} 1325.00p {1*vdd} 1935.00p {1*vdd} 1950.00p {0*vdd} 2060.00p {0*vdd} 2075.00p {1*vdd} 2185.00p {1*vdd} 2200.00p {0*vdd} 2685.00p {0*vdd} 2700.00p {1*vdd} 3060.00p {1*vdd} 3075.00p {0*vdd} 3435.00p {0*vdd} 3450.00p {1*vdd} 3560.00p {1*vdd} 3575.00p {0*vdd} 3810.00p {0*vdd} 3825.00p {1*vdd} 3935.00p {1*vdd} 3950.00p {0*vdd} 4185.00p {0*vdd} 4200.00p {1*vdd} 4435.00p {1*vdd} 4450.00p {0*vdd} 4560.00p {0*vdd} 4575.00p {1*vdd} 4810.00p {1*vdd} 4825.00p {0*vdd} 4935.00p {0*vdd} 4950.00p {1*vdd} 5060.00p {1*vdd} 5075.00p {0*vdd} 5185.00p {0*vdd} 5200.00p {1*vdd} 5435.00p {1*vdd} 5450.00p {0*vdd} 5560.00p {0*vdd} 5575.00p {1*vdd} 6060.00p {1*vdd} 6075.00p {0*vdd} 6185.00p {0*vdd} 6200.00p {1*vdd} 6435.00p {1*vdd} 6450.00p {0*vdd} 6810.00p {0*vdd} 6825.00p {1*vdd} 7060.00p {1*vdd} 7075.00p {0*vdd} 7185.00p {0*vdd} 7200.00p {1*vdd} 7310.00p {1*vdd} 7325.00p {0*vdd} 7560.00p {0*vdd} 7575.00p {1*vdd} 7685.00p {1*vdd} 7700.00p {0*vdd} 7810.00p {0*vdd} 7825.00p {1*vdd} 8185.00p {1*vdd} 8200.00p {0*vdd} 8310.00p {0*vdd} 8325.00p {1*vdd} 8685.00p {1*vdd} 8700.00p {0*vdd} 8935.00p {0*vdd} 8950.00p {1*vdd} 9185.00p {1*vdd} 9200.00p {0*vdd} 9435.00p {0*vdd} 9450.00p {1*vdd} 9560.00p {1*vdd} 9575.00p {0*vdd} 9685.00p {0*vdd} 9700.00p {1*vdd} 9810.00p {1*vdd} 9825.00p {0*vdd} 9935.00p {0*vdd} 9950.00p {1*vdd} 10060.00p {1*vdd} 10075.00p {0*vdd} 10185.00p {0*vdd} 10200.00p {1*vdd} 11060.00p {1*vdd} 11075.00p {0*vdd} 11810.00p {0*vdd} 11825.00p {1*vdd} 11935.00p {1*vdd} 11950.00p {0*vdd})
