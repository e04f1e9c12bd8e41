* filler of 2 sites, rails and straps only
.subckt lup_fill_2 VCC VSS VEE VCS VCAS VBB VR
.ends lup_fill_2
