.param card_scale=1
