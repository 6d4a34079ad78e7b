- cell: small
- kit: ihp-sg13g2
