Switch drive timing of the steering pump
========================================

With the pump steering its idle current, the net charge still crossed zero at -3.2 ps of offset at tt. The dump switches opened about 2 ps before the main switches closed, so the source drains jumped between pulses, and the lvt switches turned on at gate levels that differed by about 0.15 V between the up and the down side. Each detector output now leaves a first inverter and reaches the pump either through a second inverter or through a one-fin pass gate of about the same delay, and the pump switches are slvt. The zero crossing moved to -1.4 ps in the tt sweep (bench pfdcp, transistors).
