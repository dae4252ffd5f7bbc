# The OTA's transfer sweep under the sign-off's settings

The model bench's first whole run with the OTA's transfer curve took 45 to 120 s for each OTA run, where the same deck ran in 12 s at ff_hot outside the sign-off. The bank fault then took the model to 475 s at ff_hot, and the fault phase of the sign-off to 729 s (release run at 7e9fa23).

signoff runs every deck with an HSPICE-compatible ngspice (`set ngbehavior=hsa` in its .spiceinit). Under it, every point of the open-loop DC sweep, whose outputs are held by voltage sources and whose common mode is nulled by a current-controlled source of 1e6 V/A, started dynamic gmin stepping, about 60 ms of a core a point, where the plain setting needed it about once a ratio. Raising itl1 and itl2 or lowering gmin did not change it. A 10 us ramp in a transient instead stopped with a time step too small in the first nanosecond, because the ideal common-mode loop has no dynamics of its own.

The sweep now runs from -0.5 V to 0.5 V in 10 mV steps (101 points in place of 241), and the ratio sweeps stop at 16 for channel 1 and 11 for channels 2 to 4, where the model's error is far below its limit. An OTA run takes 30 to 45 s at ff_hot, and the whole model bench 3.7 minutes for two corners side by side. The agreement moved by 1 to 1.3 uV (3.68 to 4.98 uV on channel 4 and 2.43 to 1.39 uV on channel 1 at ss_cold, 18.99 to 20.08 uV and 12.52 to 13.31 uV at ff_hot).
