.subckt decoder a0 a1 a2 a3 en we x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rd wr vddp vss
* address buffers
XMPA0N a0_n a0 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ two nand inputs and a0_t, one cell input for the sequencer
XMNA0N a0_n a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load as xmpa0n
XMPA0T a0_t a0_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ two nand inputs
XMNA0T a0_t a0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load as xmpa0t

* a1 to a3 sized as a0
XMPA1N a1_n a1 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XMNA1N a1_n a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA1T a1_t a1_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XMNA1T a1_t a1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA2N a2_n a2 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XMNA2N a2_n a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA2T a2_t a2_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XMNA2T a2_t a2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA3N a3_n a3 vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XMNA3N a3_n a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA3T a3_t a3_n vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XMNA3T a3_t a3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* predecoder of a1 a0
XMPL0A low0_n a0_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ the old line falls ahead of the new one rising, so this stays small
XMPL0B low0_n a1_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 $ same as xmpl0a
XMNL0A low0_n a0_n low0_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ new line settled 0.32 ns after the address, ss 1.08 V 85 C
XMNL0B low0_s a1_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ same as xmnl0a
XMPL0 low0 low0_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1 $ four row gates, settled 0.27 ns before the enable at ss 85 C
XMNL0 low0 low0_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 $ same load as xmpl0

* low1 to low3 sized as low0
XMPL1A low1_n a0_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPL1B low1_n a1_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNL1A low1_n a0_t low1_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNL1B low1_s a1_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPL1 low1 low1_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNL1 low1 low1_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPL2A low2_n a0_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPL2B low2_n a1_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNL2A low2_n a0_n low2_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNL2B low2_s a1_t vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPL2 low2 low2_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNL2 low2 low2_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPL3A low3_n a0_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPL3B low3_n a1_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNL3A low3_n a0_t low3_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNL3B low3_s a1_t vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPL3 low3 low3_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNL3 low3 low3_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1

* predecoder of a3 a2, sized as low0
XMPH0A high0_n a2_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPH0B high0_n a3_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNH0A high0_n a2_n high0_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNH0B high0_s a3_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPH0 high0 high0_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH0 high0 high0_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPH1A high1_n a2_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPH1B high1_n a3_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNH1A high1_n a2_t high1_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNH1B high1_s a3_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPH1 high1 high1_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH1 high1 high1_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPH2A high2_n a2_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPH2B high2_n a3_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNH2A high2_n a2_n high2_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNH2B high2_s a3_t vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPH2 high2 high2_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH2 high2 high2_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMPH3A high3_n a2_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPH3B high3_n a3_t vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNH3A high3_n a2_t high3_s vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMNH3B high3_s a3_t vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPH3 high3 high3_n vddp vddp sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNH3 high3 high3_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1

* enable buffer
XMPE1 en_n en vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on wlen, fanout of four into xmpe2
XMNE1 en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmpe1
XMPE2 en_b en_n vddp vddp sg13_lv_pmos w=4u l=0.13u ng=1 $ 16 row gates, en to x in 0.33 ns at ss 85 C
XMNE2 en_b en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ the prompt fall of every x

* read and write selects for 16 word-line drivers
XMPW1 we_n we vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1 $ drives wr and we_t, keeps rd and wr settled 0.1 ns before the enable at ff_hot
XMNW1 we_n we vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmpw1
XMPW2 we_t we_n vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1 $ same as xmpw1
XMNW2 we_t we_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same as xmpw1
XMPW3 wr we_n vddp vddp sg13_lv_pmos w=4u l=0.13u ng=1 $ 16 nand inputs and the wire, settled 0.32 ns after we at ss 85 C
XMNW3 wr we_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as xmpw3
XMPR3 rd we_t vddp vddp sg13_lv_pmos w=4u l=0.13u ng=1 $ same as xmpw3
XMNR3 rd we_t vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as xmpw3

* row gates, enable at the top of the stack because it arrives last
XMPX0A x0_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ x falls 0.36 ns after en at ss 85 C
XMPX0B x0_n low0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmpx0a
XMPX0C x0_n high0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same as xmpx0a
XMNX0A x0_n en_b x0_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ three-high stack, en to x in 0.33 ns at ss 85 C
XMNX0B x0_s1 low0 x0_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ same as xmnx0a
XMNX0C x0_s2 high0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ same as xmnx0a
XMPX0 x0 x0_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 $ two nand inputs of one wldriver
XMNX0 x0 x0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same load as xmpx0

* rows 1 to 15 sized as row 0
XMPX1A x1_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX1B x1_n low1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX1C x1_n high0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX1A x1_n en_b x1_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX1B x1_s1 low1 x1_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX1C x1_s2 high0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX1 x1 x1_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX1 x1 x1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX2A x2_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX2B x2_n low2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX2C x2_n high0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX2A x2_n en_b x2_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX2B x2_s1 low2 x2_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX2C x2_s2 high0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX2 x2 x2_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX2 x2 x2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX3A x3_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX3B x3_n low3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX3C x3_n high0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX3A x3_n en_b x3_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX3B x3_s1 low3 x3_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX3C x3_s2 high0 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX3 x3 x3_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX3 x3 x3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX4A x4_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX4B x4_n low0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX4C x4_n high1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX4A x4_n en_b x4_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX4B x4_s1 low0 x4_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX4C x4_s2 high1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX4 x4 x4_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX4 x4 x4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX5A x5_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX5B x5_n low1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX5C x5_n high1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX5A x5_n en_b x5_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX5B x5_s1 low1 x5_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX5C x5_s2 high1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX5 x5 x5_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX5 x5 x5_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX6A x6_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX6B x6_n low2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX6C x6_n high1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX6A x6_n en_b x6_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX6B x6_s1 low2 x6_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX6C x6_s2 high1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX6 x6 x6_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX6 x6 x6_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX7A x7_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX7B x7_n low3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX7C x7_n high1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX7A x7_n en_b x7_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX7B x7_s1 low3 x7_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX7C x7_s2 high1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX7 x7 x7_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX7 x7 x7_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX8A x8_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX8B x8_n low0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX8C x8_n high2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX8A x8_n en_b x8_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX8B x8_s1 low0 x8_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX8C x8_s2 high2 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX8 x8 x8_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX8 x8 x8_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX9A x9_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX9B x9_n low1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX9C x9_n high2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX9A x9_n en_b x9_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX9B x9_s1 low1 x9_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX9C x9_s2 high2 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX9 x9 x9_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX9 x9 x9_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX10A x10_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX10B x10_n low2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX10C x10_n high2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX10A x10_n en_b x10_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX10B x10_s1 low2 x10_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX10C x10_s2 high2 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX10 x10 x10_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX10 x10 x10_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX11A x11_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX11B x11_n low3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX11C x11_n high2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX11A x11_n en_b x11_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX11B x11_s1 low3 x11_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX11C x11_s2 high2 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX11 x11 x11_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX11 x11 x11_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX12A x12_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX12B x12_n low0 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX12C x12_n high3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX12A x12_n en_b x12_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX12B x12_s1 low0 x12_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX12C x12_s2 high3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX12 x12 x12_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX12 x12 x12_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX13A x13_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX13B x13_n low1 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX13C x13_n high3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX13A x13_n en_b x13_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX13B x13_s1 low1 x13_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX13C x13_s2 high3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX13 x13 x13_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX13 x13 x13_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX14A x14_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX14B x14_n low2 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX14C x14_n high3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX14A x14_n en_b x14_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX14B x14_s1 low2 x14_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX14C x14_s2 high3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX14 x14 x14_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX14 x14 x14_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPX15A x15_n en_b vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX15B x15_n low3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPX15C x15_n high3 vddp vddp sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNX15A x15_n en_b x15_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX15B x15_s1 low3 x15_s2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMNX15C x15_s2 high3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMPX15 x15 x15_n vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNX15 x15 x15_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire along the rows, from the floorplan
cwire_low0 low0 vss 9.54f
cwire_low1 low1 vss 10.46f
cwire_low2 low2 vss 11.37f
cwire_low3 low3 vss 12.29f
cwire_high0 high0 vss 4.31f
cwire_high1 high1 vss 7.14f
cwire_high2 high2 vss 10.57f
cwire_high3 high3 vss 13.40f
cwire_en_b en_b vss 12.84f
.ends
