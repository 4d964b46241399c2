* MSB 0.512 unit heavy, so the MSB step has 0.5 LSB of DNL, the specification's limit
.model kowl_fit kowl_model w0=0.015625 w1=0.03125 w2=0.0625 w3=0.125 w4=0.25 w5=0.508003 gain=0.995 ileak=8e-9 tau=2e-7 rpin=62e3
