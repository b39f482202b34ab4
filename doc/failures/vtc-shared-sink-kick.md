# VTC halves kicked each other through a shared bias gate

When the r half fired, its decision stage kicked the NMOS sink gate that both halves shared by 3.5 mV, and the f crossings that followed moved by up to 14 ps, which depends on the code and shows as distortion.

Fix: each half filters its own copy of the gate (100 kohm and 200 fF).
