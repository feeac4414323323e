* res_typical__cap_typical
