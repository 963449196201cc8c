template:
  site_width: {value: [0.48, set_by: "Metal2 pitch"}
