* lna24 as LVS sees it, hand-written after the LNA's design file: every line
* piece is a short, so each line net is one net

.subckt hbt_pair C_RF B_RF E_RF C_REF B_REF VSS
XQ1A1 C_RF B_RF E_RF VSS npn13G2 Nx=1
XQ1A2 C_RF B_RF E_RF VSS npn13G2 Nx=1
XQ1A3 C_RF B_RF E_RF VSS npn13G2 Nx=1
XQREF C_REF B_REF VSS VSS npn13G2 Nx=1
XQ1B1 C_RF B_RF E_RF VSS npn13G2 Nx=1
XQ1B2 C_RF B_RF E_RF VSS npn13G2 Nx=1
XQ1B3 C_RF B_RF E_RF VSS npn13G2 Nx=1
.ends hbt_pair

.subckt mirror VCC PD REF BASE VSS
XR_ref VCC REF VSS rppd w=1e-6 l=1.2e-6 m=1 b=0
XR_ballast REF BASE VSS rppd w=0.5e-6 l=1.8e-6 m=1 b=0
XM_pd REF PD VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
.ends mirror

.subckt mim_array VCC VSS
XC1 VCC damp1 cap_cmim w=75e-6 l=75e-6 m=1
XR1 damp1 VSS VSS rppd w=8e-6 l=0.5e-6 m=1 b=0
XC2 VCC damp2 cap_cmim w=75e-6 l=75e-6 m=1
XR2 damp2 VSS VSS rppd w=8e-6 l=0.5e-6 m=1 b=0
XC3 VCC damp3 cap_cmim w=75e-6 l=75e-6 m=1
XR3 damp3 VSS VSS rppd w=8e-6 l=0.5e-6 m=1 b=0
XC4 VCC VSS cap_cmim w=75e-6 l=75e-6 m=1
XC5 VCC VSS cap_cmim w=75e-6 l=75e-6 m=1
XC6 VCC VSS cap_cmim w=75e-6 l=75e-6 m=1
.ends mim_array

.subckt lna24 RFIN RFOUT VCC PD VSS
XQ1 VDEC BASE VSS REF REF VSS hbt_pair
Xbias VDEC PD REF BASE VSS mirror
XC_dec VDEC VSS mim_array
XC_in RFIN BASE cap_cmim w=60e-6 l=60e-6 m=1
XC_bias BASE VSS cap_cmim w=60e-6 l=60e-6 m=1
XC_dc VDEC RFOUT cap_cmim w=10.5e-6 l=10.5e-6 m=1
XR_st VDEC ST VSS rppd w=2e-6 l=1.7e-6 m=1 b=0
XC_st ST VSS cap_cmim w=40e-6 l=40e-6 m=1
XR_feed VCC VDEC VSS rppd w=10e-6 l=2.1e-6 m=1 b=0
.ends lna24
