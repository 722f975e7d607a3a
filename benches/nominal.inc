.param tail_nominal = 14n $ gives 100 kHz at tt and 0.40 V
