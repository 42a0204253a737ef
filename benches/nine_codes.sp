* Tousar nine DC inputs: centres of these codes of the nominal transfer
.param code0 = 88
.param code1 = 194
.param code2 = 300
.param code3 = 406
.param code4 = 512
.param code5 = 618
.param code6 = 724
.param code7 = 830
.param code8 = 936
