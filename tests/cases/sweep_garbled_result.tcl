kind thd ladder model corner tt_1v20_27C revision 1a2b3c4
card {path build/model/cards/tt_1v20_27C.spice title {lpf_ota model card at tt_1v20_27C, written by model/characterise.tcl} source {revision 5d6e7f8 corner tt_1v20_27C command {make model-card CORNER=tt_1v20_27C} run build/model/runs/tt_1v20_27C}}
columns {level_mvpp vout_mvpp vin_mvpp thd_dbc hd2_dbc hd3_dbc}
rows {{100 100.0 105.0 -60.0 -120.0 -60.0} {200 199.9 210.4 nan -115.0 -54.9}}
extra {trim_code 6 gain_2m 0.951}
wall_s 97.7 points 4000
