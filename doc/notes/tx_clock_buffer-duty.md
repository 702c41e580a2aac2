# TX clock buffer: duty error over corners

The first cut used `pmos_lvt` and `nmos_lvt` with equal fins in every stage. Into the 17-lane spine (1.3 pF on each of `ck` and `ckb`), high time minus low time at the far lane was -1.2 ps at tt, -4.7 ps at ss and -0.4 ps at ff, and the CK/CKB skew reached 4.8 ps at ss. The pull-up is relatively weaker at 125 C, so rising edges lag and the spine's RC stretches the lag further at the far lane. Widening the pull-ups cannot fix this, because the ratio that balances ss leaves ff and tt positive (a 1.4 ratio on the last stage gave +8 ps at tt).

An inverter with `pmos_slvt` over `nmos_lvt` and equal fins was measured with a 15 fF load at each corner. Its rising and falling delays differ by 1 % at tt, 0 % at ss and 4 % at ff, against 16 %, 19 % and 11 % for the lvt pair. Every buffer stage now uses that pair. The far-lane duty error is 0.0 ps at tt, -1.4 ps at ss and 0.0 ps at ff, and the skew is at most 1.3 ps.
