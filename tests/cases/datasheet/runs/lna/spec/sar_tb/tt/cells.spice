* The cells of bench sar_tb
