* Nine codes between the convert bench's own, for the model's DC transfer
.param code0 = 141
.param code1 = 247
.param code2 = 353
.param code3 = 459
.param code4 = 565
.param code5 = 671
.param code6 = 777
.param code7 = 883
.param code8 = 989
