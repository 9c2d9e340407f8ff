# beckon-lux measurements
