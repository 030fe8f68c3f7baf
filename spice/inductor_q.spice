* inductor_q: lumped inductor with Q of exactly 15 at f1 and f2

* Series Rs sets the loss at low frequency and Rp across L the loss at high
* frequency. With X = 2*pi*f*L, Q = 15 at f1 and f2 needs
* Rp = 15*(X1 + X2) and Rs = X1*X2 / (15*(X1 + X2)); between them Q is above 15.
.subckt inductor_q a b inductance=227p f1=10g f2=35g q=15
.param reactance1={6.2831853*f1*inductance} reactance2={6.2831853*f2*inductance}
rseries a mid {reactance1*reactance2/(q*(reactance1 + reactance2))}
lcore mid b {inductance}
rparallel mid b {q*(reactance1 + reactance2)}
.ends inductor_q
