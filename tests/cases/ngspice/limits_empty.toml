# hand-made limits file with no corners
kind = "analog"
