package channel loss and coupling at 8 GHz
.include $ROOT/spice/package_channel.spice

* drive the victim through 50 ohm; ac 2 makes v(rx) equal to S21
* The 50 ohm ends are the reference impedance of the S-parameters, so they stay nominal.
vsource source 0 dc 0 ac 2
rsource source tx 50
rreceiver rx 0 50
raggressor1_tx aggressor1_tx 0 50
raggressor1_rx aggressor1_rx 0 50
raggressor2_tx aggressor2_tx 0 50
raggressor2_rx aggressor2_rx 0 50
xchannel tx rx aggressor1_tx aggressor1_rx aggressor2_tx aggressor2_rx 0 package_channel

.control
ac lin 401 100meg 40g
let s21 = db(v(rx))
let fext = db(v(aggressor1_rx))
let next = db(v(aggressor1_tx))
meas ac s21_db_4g find s21 at=4g
meas ac s21_db_8g find s21 at=8g
meas ac s21_db_16g find s21 at=16g
meas ac fext_db_8g find fext at=8g
meas ac next_db_8g find next at=8g
.endc
.end
