.param tail_nominal = 7.8n $ gives 100 kHz at tt and 0.40 V on the extracted core (100.7 kHz, tonic bench)
.param tail_50khz = 4.22n $ 50 kHz at tt and 0.40 V, for the model comparison (50.4 kHz)
.param tail_150khz = 11.62n $ 150 kHz there (150.4 kHz)
