.. Generated file, do not edit.
.. Written by python3 -m ricq.eye --folder /tmp/ci_clone/build/signoff --run "clean-clone CI run of commit 57b1150"

The following table gives the clock's eye closure at 25.6 Gb/s from the clean-clone CI run of commit 57b1150. The slot narrowing is that of the iq bench's sample whose narrowest bit slot is shortest, and the jitter is the model's largest estimate over the three references at that corner, integrated over the whole 10 kHz to 100 MHz band with no tracking by the receiver's clock recovery credited. The closure adds 14.07 times the jitter (a bit error rate of 1e-12) to the narrowing, against a 39.06 ps unit interval.

======  ===================================  =========  ===============  ===================  ===============  ============  ==============
Corner  Worst sample                         I/Q (deg)  Duty I / Q (%)   Slot narrowing (ps)  Jitter (ps rms)  Closure (ps)  Closure (% UI)
======  ===================================  =========  ===============  ===================  ===============  ============  ==============
tt      sample 4                             90.501     50.304 / 50.251  0.610                0.2387           3.97          10.2
ss      sample 8                             89.938     50.159 / 50.328  0.486                0.3429           5.31          13.6
ff      sample 4                             90.475     50.325 / 50.221  0.551                0.2375           3.89          10.0
ss_bcs  tt sample 4 (no iq bench at ss_bcs)  90.501     50.304 / 50.251  0.610                0.3090           4.96          12.7
ff_wcs  tt sample 4 (no iq bench at ff_wcs)  90.501     50.304 / 50.251  0.610                0.3222           5.14          13.2
======  ===================================  =========  ===============  ===================  ===============  ============  ==============
