* Mirror ratios of the bias bank, taken by the top and by every bench that
* biases one OTA directly; a test keeps them equal to bias_bank's defaults
.param k1=14 k2=9
