kit = "ihp-sg13g2"
[[rule]
name = "M1.a"
