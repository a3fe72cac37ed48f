resistive loads of known power, measured as the power decks measure
.param vdd=1.8 vddd=1.8

vdda vdda 0 {vdd}
ranalog vdda 0 18k
vddd vddd 0 {vddd}
rdigital vddd 0 36k
vmid_s vmid_s 0 0.8
rmid vmid_s vmid 100
rmidload vmid 0 7900
vrefp_s vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
rrefpload vrefp 0 12900
vrefn_s vrefn_s 0 0.3
rrefn vrefn_s vrefn 100
rrefnload vrefn 0 2900
vclk clk_s 0 pulse(0 {vddd} 249n 2n 2n 123n 250n)
rclk clk_s clk 50
rclkload clk 0 1750
vvalid level_valid 0 {vddd}
vcodevalid code_valid 0 {vddd}

MEASUREMENT
.end
