"""FAI candidates for the VCO tank"""
