detector short-circuit response

.include $ROOT/benches/detector.inc

Vpat pat 0 dc 0 ac 1 pwl(0 0 100p 0 110p 1 162.5p 1 172.5p 0)
Xdetector pat strip_p strip_n detector
Vshort_p strip_p 0 0
Vshort_n strip_n 0 0

.options klu
.control
let response_8g = 0

ac dec 100 1meg 100g
let difference = i(Vshort_n) - i(Vshort_p)
let response_db = db(difference) - db(difference[0])
meas ac response_8g find response_db at=8g
let loss_8g_db = -response_8g
let difference_lf = real(difference[0])*1e6
echo "loss_8g_db = $&loss_8g_db"
echo "difference_ua = $&difference_lf"

ac lin 100000 1meg 100g
let difference = i(Vshort_n) - i(Vshort_p)
let difference_real = real(difference)
let difference_imag = imag(difference)
set wr_singlescale
set wr_vecnames
wrdata ac.txt difference_real difference_imag

tran 0.25p 6n
let difference = i(Vshort_n) - i(Vshort_p)
linearize difference
wrdata pulse.txt difference
.endc

.end
