.param tail_nominal = 7.6n $ gives 100 kHz at tt and 0.40 V on the extracted core
.param tail_50khz = 4.05n $ 50 kHz at tt and 0.40 V, for the model comparison
.param tail_150khz = 11.3n $ 150 kHz there
