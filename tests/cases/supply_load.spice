* load for the supply check deck
.subckt load a b
rload a b 10k
.ends load
