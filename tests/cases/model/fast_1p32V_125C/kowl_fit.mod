* Nominal card for the model records: binary weights, no fitted errors
.model kowl_fit kowl_model w0=0.015625 w1=0.03125 w2=0.0625 w3=0.125 w4=0.25 w5=0.5 gain=0.995 ileak=8e-9 tau=2e-7 rpin=62e3
