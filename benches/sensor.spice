* EGFET sensor model for testbenches
.subckt sensor EG VSS ph=7 ph0=7 vos=0 slope=55e-3

* Nernst source, slope scaled from 25 C by the simulator's temperature
BNERNST NERNST VSS V = 0.2 + slope*(temper+273.15)/298.15*(ph-ph0) + vos

* membrane resistance and extended-gate capacitance
RMEMBRANE NERNST EG 100meg
CGATE EG VSS 1p
.ends sensor
