Preset search thrown off by reads far from the lock point
=========================================================

The first search moved vctrl by 0.1 V and the trim by 0.05 V in one read. At tt in band 2 that read (vctrl = 0.25 V, trim = 0.40 V) gave a high-time difference of +49.7 ps, where the trim alone accounts for about 8.5 ps, because the slow line at low vctrl distorts the duty. The planes through it sent the trim to 0.447 V (+14.8 ps) and the search ended unconverged. At ff the preset step taken from the same planes reached vctrl = 0.212 V in band 5, where ph0 no longer followed ref and the read failed. The trim is now probed 0.02 V away at the secant estimate of the lock point, each step is limited to 0.05 V of vctrl and 0.1 V of trim, and the bench fails rather than continue from an unconverged lock point (``benches/lock.py`` at tt and ff, transistors).
