* pudcyc sequencer modes held idle

* cal, cal_shift, average and pedestal low through 50 ohm, so that the
* converter runs with M = 1 and no calibration
vmodes modes_s 0 0
rcal modes_s cal 50
rshift0 modes_s cal_shift0 50
rshift1 modes_s cal_shift1 50
rshift2 modes_s cal_shift2 50
raverage0 modes_s average0 50
raverage1 modes_s average1 50
rpedestal0 modes_s pedestal0 50
rpedestal1 modes_s pedestal1 50
rpedestal2 modes_s pedestal2 50
rpedestal3 modes_s pedestal3 50
rpedestal4 modes_s pedestal4 50
rpedestal5 modes_s pedestal5 50
