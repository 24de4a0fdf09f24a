Detector edge lost at an offset step
====================================

After the bench's clocks were moved behind the detector buffers, the sweep at tt read positive charge for fb leading by 50 to 90 ps. At the step from zero to -90 ps of offset, fb's clock was low for only 4 ps, so the detector's fb side could not precharge and missed that edge. It then paired each ref edge with the following fb edge, which it cannot tell apart from ref leading by 110 ps. The clock source now ends its high phase at least a quarter period before the next rise, and the sweep reads the right sign at every offset (bench pfdcp, transistors).
