"""alfselfcal: a 2.11-2.17 GHz self-calibrating LNA on IHP SG13G2 (sizer, measurements)."""
