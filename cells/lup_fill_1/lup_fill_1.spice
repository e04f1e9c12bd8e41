* filler of 1 site, rails and straps only
.subckt lup_fill_1 VCC VSS VEE VCS VCAS VBB VR
.ends lup_fill_1
