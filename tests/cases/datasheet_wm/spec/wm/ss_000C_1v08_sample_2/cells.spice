* The cells of bench wm
* gundar_bitcell, extracted by Magic
