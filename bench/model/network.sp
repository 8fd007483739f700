ODIRA model characterisation: output network insertion loss across the band
* loss is the power that 1 A gives an ideal 200 ohm differential over the power in the 50 ohm port
.include bench/load.sp
.param cdrain=0.44p

vsupply vdd 0 {vdd}
idrive rf_n rf_p dc 0 ac 1
cdrain_p rf_p 0 {cdrain}
cdrain_n rf_n 0 {cdrain}
xload rf_p rf_n vdd out odira_load cdrain={cdrain}
rport out 0 50

.control
set wr_singlescale
set wr_vecnames
* 13 significant digits in wrdata, so that time points a step cut apart stay apart in the record
set numdgt=12
ac lin 5 2.40g 2.48g
let loss = 10*log10((0.5*200) / (mag(v(out))^2/(2*50)))
let hertz = real(frequency)
let loss_db = real(loss)
setplot new
let frequency = ac1.hertz
let loss_db = ac1.loss_db
setscale frequency
wrdata loss.txt loss_db
.endc
.end
