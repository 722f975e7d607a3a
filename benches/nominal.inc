.param tail_nominal = 7.6n $ gives 100 kHz at tt and 0.40 V on the extracted core
