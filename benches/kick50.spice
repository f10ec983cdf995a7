* 42.5 fC into tp and out of tn puts about 50 mV across the tank
Ikick50 tn tp pwl(0 0 50p 0 60p 2.125m 70p 2.125m 80p 0)
