Narrow detector devices in the bias
===================================

0.42 um detector devices carried 3.4, 0.34 and 10.4 uA at tt, ss_cold and ff_hot where the 5 um
devices they were meant to track scaled far less, so the bias's boost stayed on at ss_cold with the
replica at 2.2 times its current. A 0.42/20 PMOS also stopped the model at ss_cold ("Pclm is not
positive"). Fix: detectors built from the amplifier's own current with finger widths equal to their
references, and L = 8 for the long device.
