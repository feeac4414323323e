* res_high__cap_high
