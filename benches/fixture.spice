* supplies
vdd vdd 0 {vdd}
vdd_dig vdd_dig 0 {vdd_dig}

* host bias sink
ibias ibias 0 10u
rbias ibias 0 10meg

* driver about the filter's own vcm, 1 kohm a side
edrv_p drv_p 0 vcm 0 1
edrv_n drv_n 0 vcm 0 1
rsrc_p sig_p vin_p 1k
rsrc_n sig_n vin_n 1k

* adc input and the largest decoupling the vcm pin allows
cload_p vout_p 0 2p
cload_n vout_n 0 2p
cvcm vcm 0 10p
