* KREST supply_sense: threshold shifts (V) of the bench's seeds 1 2 3 4 5
* written by python3 bench/supply_sense_post.py --shifts from spice/supply_sense.sp
.csparam s1np1=1.058131e-03
.csparam s1nn1=2.515682e-03
.csparam s1np2=1.752407e-03
.csparam s1nn2=-6.911035e-03
.csparam s1np3=4.801375e-03
.csparam s1nn3=2.367259e-03
.csparam s1nf1=-5.695249e-03
.csparam s1nf2=6.163688e-03
.csparam s1nf3=5.468586e-03
.csparam s1nf4=4.411987e-03
.csparam s1nf5=3.014634e-04
.csparam s1nf6=5.798767e-03
.csparam s1nf7=-7.811275e-03
.csparam s1nf8=-1.727921e-03
.csparam s1nf9=-5.113648e-03
.csparam s1nop=6.351723e-03
.csparam s1non=4.213166e-04
.csparam s1nkp=-2.532750e-03
.csparam s1nkn=-6.771526e-03
.csparam s2np1=5.788554e-04
.csparam s2nn1=-1.600584e-03
.csparam s2np2=-2.190600e-03
.csparam s2nn2=-1.294784e-02
.csparam s2np3=9.544390e-03
.csparam s2nn3=6.067856e-03
.csparam s2nf1=-3.451630e-03
.csparam s2nf2=8.207458e-03
.csparam s2nf3=4.218160e-03
.csparam s2nf4=-8.307343e-03
.csparam s2nf5=1.036867e-02
.csparam s2nf6=-3.293950e-03
.csparam s2nf7=-3.487704e-03
.csparam s2nf8=-8.401985e-03
.csparam s2nf9=4.825559e-03
.csparam s2nop=-1.052154e-03
.csparam s2non=5.783660e-03
.csparam s2nkp=-5.258382e-03
.csparam s2nkn=1.098361e-03
.csparam s3np1=6.249013e-03
.csparam s3nn1=-7.825094e-03
.csparam s3np2=2.217304e-03
.csparam s3nn2=-3.011053e-03
.csparam s3np3=-2.400535e-03
.csparam s3nn3=-1.143377e-03
.csparam s3nf1=-2.142519e-02
.csparam s3nf2=-2.460014e-03
.csparam s3nf3=-1.297820e-02
.csparam s3nf4=4.984499e-02
.csparam s3nf5=2.394829e-03
.csparam s3nf6=-3.740214e-03
.csparam s3nf7=-2.983504e-03
.csparam s3nf8=-7.085702e-03
.csparam s3nf9=-1.119156e-02
.csparam s3nop=-4.145070e-03
.csparam s3non=5.111803e-03
.csparam s3nkp=-2.065935e-03
.csparam s3nkn=8.294434e-03
.csparam s4np1=-1.995695e-03
.csparam s4nn1=-5.349603e-04
.csparam s4np2=8.823229e-03
.csparam s4nn2=3.495659e-03
.csparam s4np3=-8.704824e-03
.csparam s4nn3=-2.759448e-05
.csparam s4nf1=-6.612832e-03
.csparam s4nf2=1.576475e-03
.csparam s4nf3=-2.412282e-02
.csparam s4nf4=3.626578e-03
.csparam s4nf5=2.496592e-03
.csparam s4nf6=1.671204e-02
.csparam s4nf7=3.358528e-03
.csparam s4nf8=5.415165e-03
.csparam s4nf9=-1.583689e-02
.csparam s4nop=2.389380e-02
.csparam s4non=-2.031849e-02
.csparam s4nkp=9.541884e-03
.csparam s4nkn=-2.857053e-03
.csparam s5np1=-2.455404e-03
.csparam s5nn1=-4.055005e-03
.csparam s5np2=-1.317136e-03
.csparam s5nn2=2.229748e-03
.csparam s5np3=6.024797e-03
.csparam s5nn3=5.818060e-04
.csparam s5nf1=-5.861710e-03
.csparam s5nf2=-8.323853e-03
.csparam s5nf3=1.123119e-02
.csparam s5nf4=2.452175e-02
.csparam s5nf5=2.893150e-03
.csparam s5nf6=-1.308143e-02
.csparam s5nf7=-1.016394e-02
.csparam s5nf8=1.697077e-02
.csparam s5nf9=2.151893e-03
.csparam s5nop=-1.837206e-02
.csparam s5non=-8.877322e-04
.csparam s5nkp=-1.007383e-02
.csparam s5nkn=-5.449795e-03
