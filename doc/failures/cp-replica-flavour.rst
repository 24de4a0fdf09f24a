Replica switches of another flavour
===================================

The replica's switches were 2-fin lvt devices against 8-fin slvt main switches. With the reference from rbias at each vctrl the up and down currents then differed by 3.7 uA of 80 uA (4.6%) at vctrl = 0.5 V at tt (DC run of the pump with rbias, transistors), and the design review found 5.5% at ss. The replica switches are now slvt at a quarter of the main switches' fins, like the sources they sit on.
