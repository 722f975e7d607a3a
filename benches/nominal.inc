.param tail_nominal = 7.5n $ gives 100 kHz at tt and 0.40 V
