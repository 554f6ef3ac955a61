* ----------------------------------------------------------------------------
* coil.sp    spiral inductor, pi model
* ----------------------------------------------------------------------------
* Series loss is fixed at the value that gives q at f0, so the tank Q rises
* with frequency as it does for a metal-loss spiral. The shunt capacitors go
* to the substrate (node 0), roughly 10 fF per nH of a thick-metal spiral.
.subckt coil a b l=1.5n q=10 f0=5.12g cs=10f
lser    a  mid  {l}
rser    mid b   {6.2832*f0*l/q}
csub_a  a  0    {cs*l/1n/2}
csub_b  b  0    {cs*l/1n/2}
.ends coil
