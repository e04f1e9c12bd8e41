* filler of 8 sites, rails and straps only
.subckt lup_fill_8 VCC VSS VEE VCS VCAS VBB VR
.ends lup_fill_8
