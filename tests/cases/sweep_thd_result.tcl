kind thd ladder model corner @CORNER@ revision 1a2b3c4
card {path build/model/cards/@CORNER@.spice title {lpf_ota model card at @CORNER@, written by model/characterise.tcl} source {revision 5d6e7f8 corner @CORNER@ command {make model-card CORNER=@CORNER@} run build/model/runs/@CORNER@}}
columns {level_mvpp vout_mvpp vin_mvpp thd_dbc hd2_dbc hd3_dbc}
rows {{100 100.0 105.0 -60.0 -120.0 -60.0} {200 199.9 210.4 @THD@ -115.0 @THD@} {400 399.0 420.9 -38.0 -110.0 -38.0}}
extra {trim_code 6 gain_2m 0.951}
wall_s 97.7 points 4000
