* filler of 4 sites, rails and straps only
.subckt lup_fill_4 VCC VSS VEE VCS VCAS VBB VR
.ends lup_fill_4
